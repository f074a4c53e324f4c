# tiehilo stand-in: its size only, four sites wide
MACRO tiehilo
  CLASS CORE ;
  SIZE 1.920 BY 5.040 ;
END tiehilo
