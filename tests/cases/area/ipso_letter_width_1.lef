VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO ipso_letter_width_1
    CLASS CORE ;
    FOREIGN ipso_letter_width_1 0 0 ;
    ORIGIN 0 0 ;
    SIZE x BY 3.78 ;
    SYMMETRY X ;
    SITE ipso_dbl ;
    PIN VDD
        DIRECTION INOUT ;
        USE POWER ;
    END VDD
END ipso_letter_width_1
END LIBRARY
