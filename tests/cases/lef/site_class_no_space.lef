# Old site LEF, with no space before ';' after CLASS CORE.
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
SITE ipso_dbl
    CLASS CORE;
    SYMMETRY X ;
    SIZE 0.48 BY 7.56 ;
END ipso_dbl
END LIBRARY 

