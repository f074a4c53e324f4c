# fill_1 stand-in: its size only, one site wide
MACRO fill_1
  CLASS CORE SPACER ;
  SIZE 0.480 BY 5.040 ;
END fill_1
