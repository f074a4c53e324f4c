# flipcapture row site: 12 Metal1 tracks of 0.42 um, see doc/template.rst
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE flipcapture_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 5.04 ;
END flipcapture_site

END LIBRARY
