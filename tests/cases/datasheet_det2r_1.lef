# an abstract of ducat_det2r_1 with only its outline, written for the unit tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ducat_det2r_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 15.36 BY 3.78 ;
  SITE CoreSite ;
END ducat_det2r_1

END LIBRARY
