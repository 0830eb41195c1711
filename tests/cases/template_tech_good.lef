# Small technology LEF in the form of the kit's sg13g2_tech.lef, for the template tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;

UNITS
  DATABASE MICRONS 1000 ;
END UNITS

MANUFACTURINGGRID 0.005 ;

LAYER Metal1
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.16 ;
  SPACINGTABLE
  PARALLELRUNLENGTH 0.00    1.00    10.00
  WIDTH 0.00        0.18    0.18    0.18
  WIDTH 10.0        0.18    0.22    0.60 ;
END Metal1

LAYER Metal2
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal2

LAYER Metal3
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal3

LAYER Via3
  TYPE CUT ;
  WIDTH 0.19 ;
  ENCLOSURE 0.005 0.05 ;
END Via3

LAYER Metal4
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 0.48 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal4

LAYER Via4
  TYPE CUT ;
  WIDTH 0.19 ;
  ENCLOSURE 0.005 0.05 ;
END Via4

LAYER Metal5
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 0.42 ;
  OFFSET 0.0 ;
  WIDTH 0.20 ;
  SPACING 0.21 ;
END Metal5

LAYER TopMetal1
  TYPE ROUTING ;
  DIRECTION VERTICAL ;
  PITCH 3.28 ;
  OFFSET 1.64 ;
  WIDTH 1.64 ;
  SPACING 1.64 ;
END TopMetal1

LAYER TopMetal2
  TYPE ROUTING ;
  DIRECTION HORIZONTAL ;
  PITCH 4 ;
  OFFSET 2 ;
  WIDTH 2 ;
  SPACING 2 ;
END TopMetal2

END LIBRARY
