# Abstract of tiehilo for the kit comparison's tests
MACRO tiehilo
  CLASS CORE ;
  SIZE 2.880 BY 5.040 ;
END tiehilo
