VERSION 5.8 ; 
MACRO nulling_res ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 1.825 BY 11.56 ;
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
                RECT 1.045 9.235 1.335 11.325 ; 
        END 
    END r1 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.415 0.46 11.145 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 1.365 2.36 ; 
            RECT 1.015 9.2 1.365 11.36 ; 
            RECT 0.245 0.345 0.415 11.215 ; 
    END 
END nulling_res 
END LIBRARY 

