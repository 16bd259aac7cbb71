VERSION 5.8 ; 
MACRO filter_r1 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 25.77 BY 1.705 ;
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
                RECT 24.655 0.925 25.59 1.245 ; 
        END 
    END b 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.27 0.025 24.5 0.345 ; 
        END 
    END g 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.55 1.07 0.88 ; 
            RECT 11.18 0.55 11.35 0.88 ; 
            RECT 1.28 0.02 10.97 0.35 ; 
            RECT 0.3 0.55 0.47 0.88 ; 
            RECT 11.78 0.55 11.95 0.88 ; 
            RECT 14.42 0.55 14.59 0.88 ; 
            RECT 24.7 0.55 24.87 0.88 ; 
            RECT 14.8 0.02 24.49 0.35 ; 
            RECT 13.82 0.55 13.99 0.88 ; 
            RECT 25.3 0.55 25.47 0.88 ; 
        LAYER met1 ;
            RECT 0.255 0.57 0.515 1.705 ; 
            RECT 11.735 0.57 11.995 1.705 ; 
            RECT 0.255 1.385 0.515 1.705 ; 
            RECT 11.735 1.385 11.995 1.705 ; 
            RECT 13.775 0.57 14.035 1.705 ; 
            RECT 25.255 0.57 25.515 1.705 ; 
            RECT 13.775 1.385 14.035 1.705 ; 
            RECT 25.255 1.385 25.515 1.705 ; 
            RECT 0.855 0.57 1.115 1.705 ; 
            RECT 11.135 0.57 11.395 1.245 ; 
            RECT 14.375 0.57 14.635 1.705 ; 
            RECT 24.655 0.57 24.915 1.245 ; 
            RECT 1.3 0.025 10.95 0.345 ; 
            RECT 14.82 0.025 24.47 0.345 ; 
        LAYER met2 ;
            RECT 0.225 1.385 12.025 1.705 ; 
            RECT 13.745 1.385 25.545 1.705 ; 
            RECT 11.135 0.925 14.635 1.245 ; 
    END 
END filter_r1 
END LIBRARY 

