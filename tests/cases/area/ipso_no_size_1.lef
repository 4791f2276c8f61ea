VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ipso_no_size_1
    CLASS CORE ;
    FOREIGN ipso_no_size_1 0 0 ;
    ORIGIN 0 0 ;
    SYMMETRY X ;
    SITE ipso_dbl ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
END ipso_no_size_1
END LIBRARY
