VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE osa_dbl
    CLASS CORE ;
    SYMMETRY X Y ;
    SIZE 0.46 BY 5.44 ;
END osa_dbl
END LIBRARY

