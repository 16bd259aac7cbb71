VERSION 5.8 ; 
MACRO filter_r1 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 22.53 BY 1.705 ;
    PIN a 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.18 0.925 1.115 1.245 ; 
        END 
    END a 
    PIN b 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 21.415 0.925 22.35 1.245 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.37 0.025 21.16 0.345 ; 
        END 
    END g 
    PIN vbody 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 1.385 22.305 1.705 ; 
        END 
    END vbody 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.55 1.07 0.88 ; 
            RECT 11.18 0.55 11.35 0.88 ; 
            RECT 21.46 0.55 21.63 0.88 ; 
            RECT 1.32 0.02 21.21 0.35 ; 
            RECT 0.3 0.55 0.47 0.88 ; 
            RECT 22.06 0.55 22.23 0.88 ; 
        LAYER met1 ;
            RECT 0.255 0.57 0.515 1.705 ; 
            RECT 22.015 0.57 22.275 1.705 ; 
            RECT 0.255 1.385 0.515 1.705 ; 
            RECT 22.015 1.385 22.275 1.705 ; 
            RECT 0.855 0.57 1.115 1.245 ; 
            RECT 11.135 0.57 11.395 1.245 ; 
            RECT 21.415 0.57 21.675 1.245 ; 
            RECT 1.4 0.025 21.13 0.345 ; 
    END 
END filter_r1 
END LIBRARY 

