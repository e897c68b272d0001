# zolin_site.lef    written by zolin.lef from zolin.template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE zolin_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.3 ;
END zolin_site

END LIBRARY
