# inv_1 stand-in: its size only, three sites wide
MACRO inv_1
  CLASS CORE ;
  SIZE 1.440 BY 5.040 ;
END inv_1
