# Abstract of inv_1 for the kit comparison's tests
MACRO inv_1
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
END inv_1
