VERSION 5.8 ; 
MACRO pseudores_ring ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 83.87 BY 3.18 ;
    PIN a 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.18 1.65 1.115 1.97 ; 
        END 
    END a 
    PIN b 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 82.755 1.65 83.69 1.97 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.26 0.75 82.61 1.07 ; 
        END 
    END g 
    PIN vbody 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 2.11 83.645 2.43 ; 
        END 
    END vbody 
    OBS 
        LAYER li1 ;
            RECT 0.9 1.275 1.07 1.605 ; 
            RECT 21.375 1.275 21.545 1.605 ; 
            RECT 41.85 1.275 42.02 1.605 ; 
            RECT 62.325 1.275 62.495 1.605 ; 
            RECT 82.8 1.275 82.97 1.605 ; 
            RECT 1.22 0.745 82.65 1.075 ; 
            RECT 0.22 0.3 83.65 0.47 ; 
            RECT 0.22 2.71 83.65 2.88 ; 
            RECT 0.3 0.22 0.47 2.96 ; 
            RECT 83.4 0.22 83.57 2.96 ; 
        LAYER met1 ;
            RECT 0.255 0.255 83.615 0.515 ; 
            RECT 0.255 2.665 83.615 2.925 ; 
            RECT 0.255 0.255 0.515 2.925 ; 
            RECT 83.355 0.255 83.615 2.925 ; 
            RECT 0.255 2.11 0.515 2.43 ; 
            RECT 83.355 2.11 83.615 2.43 ; 
            RECT 0.855 1.295 1.115 1.97 ; 
            RECT 21.33 1.295 21.59 1.97 ; 
            RECT 41.805 1.295 42.065 1.97 ; 
            RECT 62.28 1.295 62.54 1.97 ; 
            RECT 82.755 1.295 83.015 1.97 ; 
            RECT 1.29 0.75 82.58 1.07 ; 
    END 
END pseudores_ring 
END LIBRARY 

