VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cell_a
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.0 BY 2.0 ;
  SITE core ;
END cell_a

SITE core
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END core

MACRO cell_b
  CLASS CORE ;
  SIZE 0.5 BY 3.0 ;
END cell_b

END LIBRARY
