VERSION 5.8 ; 
MACRO res_high_lmin ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.825 BY 5.07 ;
    PIN r0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.045 0.235 1.335 2.325 ; 
        END 
    END r0 
    PIN r1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.045 2.745 1.335 4.835 ; 
        END 
    END r1 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.41 0.46 4.66 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 1.365 2.36 ; 
            RECT 1.015 2.71 1.365 4.87 ; 
            RECT 0.245 0.33 0.415 4.74 ; 
    END 
END res_high_lmin 
END LIBRARY 

