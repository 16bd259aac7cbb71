VERSION 5.8 ; 
MACRO pseudores_lmin ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 2.4 BY 1.705 ;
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
                RECT 1.285 0.925 2.22 1.245 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.025 0.025 1.375 0.345 ; 
        END 
    END g 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.55 1.07 0.88 ; 
            RECT 1.33 0.55 1.5 0.88 ; 
            RECT 1.115 0.02 1.285 0.35 ; 
            RECT 0.3 0.55 0.47 0.88 ; 
            RECT 1.93 0.55 2.1 0.88 ; 
        LAYER met1 ;
            RECT 0.255 0.57 0.515 1.705 ; 
            RECT 1.885 0.57 2.145 1.705 ; 
            RECT 0.255 1.385 0.515 1.705 ; 
            RECT 1.885 1.385 2.145 1.705 ; 
            RECT 0.855 0.57 1.115 1.705 ; 
            RECT 1.285 0.57 1.545 1.245 ; 
            RECT 1.055 0.025 1.345 0.345 ; 
        LAYER met2 ;
            RECT 0.225 1.385 2.175 1.705 ; 
    END 
END pseudores_lmin 
END LIBRARY 

