# an abstract of ducat_dettog_1 with only its outline, written for the unit tests
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ducat_dettog_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 17.28 BY 3.78 ;
  SITE CoreSite ;
END ducat_dettog_1

END LIBRARY
