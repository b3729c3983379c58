# Cannot check: a LEF with no MACRO.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

END LIBRARY
