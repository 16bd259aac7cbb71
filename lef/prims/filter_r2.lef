VERSION 5.8 ; 
MACRO filter_r2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.53 BY 1.705 ;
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
                RECT 3.415 0.925 4.35 1.245 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.37 0.025 3.16 0.345 ; 
        END 
    END g 
    PIN vbody 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 1.385 4.305 1.705 ; 
        END 
    END vbody 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.55 1.07 0.88 ; 
            RECT 2.18 0.55 2.35 0.88 ; 
            RECT 3.46 0.55 3.63 0.88 ; 
            RECT 1.33 0.02 3.2 0.35 ; 
            RECT 0.3 0.55 0.47 0.88 ; 
            RECT 4.06 0.55 4.23 0.88 ; 
        LAYER met1 ;
            RECT 0.255 0.57 0.515 1.705 ; 
            RECT 4.015 0.57 4.275 1.705 ; 
            RECT 0.255 1.385 0.515 1.705 ; 
            RECT 4.015 1.385 4.275 1.705 ; 
            RECT 0.855 0.57 1.115 1.245 ; 
            RECT 2.135 0.57 2.395 1.245 ; 
            RECT 3.415 0.57 3.675 1.245 ; 
            RECT 1.4 0.025 3.13 0.345 ; 
    END 
END filter_r2 
END LIBRARY 

