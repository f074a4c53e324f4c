# Abstracts in the form of the kit's LEF, for the kit comparison's tests
VERSION 5.8 ;

MACRO kit_inv
  CLASS CORE ;
  SIZE 1.44 BY 3.78 ;
END kit_inv

MACRO kit_tiehi
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END kit_tiehi

MACRO kit_tielo
  CLASS CORE ;
  SIZE 1.92 BY 3.78 ;
END kit_tielo

END LIBRARY
