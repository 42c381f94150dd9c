VERSION 5.7 ;
MACRO INV_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 4.070 ;
  SITE woks3v3 ;
END INV_1
END LIBRARY
