VERSION 5.8 ; 
MACRO pseudores_lmax ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 22.445 BY 1.705 ;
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
                RECT 21.33 0.925 22.265 1.245 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.325 0.025 21.115 0.345 ; 
        END 
    END g 
    PIN vbody 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 1.385 22.22 1.705 ; 
        END 
    END vbody 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.55 1.07 0.88 ; 
            RECT 21.375 0.55 21.545 0.88 ; 
            RECT 1.275 0.02 21.165 0.35 ; 
            RECT 0.3 0.55 0.47 0.88 ; 
            RECT 21.975 0.55 22.145 0.88 ; 
        LAYER met1 ;
            RECT 0.255 0.57 0.515 1.705 ; 
            RECT 21.93 0.57 22.19 1.705 ; 
            RECT 0.255 1.385 0.515 1.705 ; 
            RECT 21.93 1.385 22.19 1.705 ; 
            RECT 0.855 0.57 1.115 1.245 ; 
            RECT 21.33 0.57 21.59 1.245 ; 
            RECT 1.355 0.025 21.085 0.345 ; 
    END 
END pseudores_lmax 
END LIBRARY 

