VERSION 5.8 ; 
MACRO load_mirror ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 47.46 BY 5.35 ;
    PIN d1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.3 46.69 2.03 ; 
        END 
    END d1 
    PIN d2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 3.32 46.69 4.05 ; 
        END 
    END d2 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.765 0.695 41.695 1.015 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 2.31 46.69 3.04 ; 
        END 
    END s 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 4.335 47.29 4.655 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.845 1.32 1.015 4.03 ; 
            RECT 3.125 1.32 3.295 4.03 ; 
            RECT 5.405 1.32 5.575 4.03 ; 
            RECT 7.685 1.32 7.855 4.03 ; 
            RECT 9.965 1.32 10.135 4.03 ; 
            RECT 12.245 1.32 12.415 4.03 ; 
            RECT 14.525 1.32 14.695 4.03 ; 
            RECT 16.805 1.32 16.975 4.03 ; 
            RECT 19.085 1.32 19.255 4.03 ; 
            RECT 21.365 1.32 21.535 4.03 ; 
            RECT 23.645 1.32 23.815 4.03 ; 
            RECT 25.925 1.32 26.095 4.03 ; 
            RECT 28.205 1.32 28.375 4.03 ; 
            RECT 30.485 1.32 30.655 4.03 ; 
            RECT 32.765 1.32 32.935 4.03 ; 
            RECT 35.045 1.32 35.215 4.03 ; 
            RECT 37.325 1.32 37.495 4.03 ; 
            RECT 39.605 1.32 39.775 4.03 ; 
            RECT 41.885 1.32 42.055 4.03 ; 
            RECT 44.165 1.32 44.335 4.03 ; 
            RECT 46.445 1.32 46.615 4.03 ; 
            RECT 1.255 4.33 5.165 4.66 ; 
            RECT 5.795 0.69 41.665 1.02 ; 
            RECT 42.295 4.33 46.205 4.66 ; 
            RECT 0.165 0.245 47.295 0.415 ; 
            RECT 0.165 4.935 47.295 5.105 ; 
            RECT 0.245 0.165 0.415 5.185 ; 
            RECT 47.045 0.165 47.215 5.185 ; 
        LAYER met1 ;
            RECT 0.8 1.27 1.06 4.08 ; 
            RECT 3.08 1.27 3.34 4.08 ; 
            RECT 5.36 1.27 5.62 4.08 ; 
            RECT 7.64 1.27 7.9 4.08 ; 
            RECT 9.92 1.27 10.18 4.08 ; 
            RECT 12.2 1.27 12.46 4.08 ; 
            RECT 14.48 1.27 14.74 4.08 ; 
            RECT 16.76 1.27 17.02 4.08 ; 
            RECT 19.04 1.27 19.3 4.08 ; 
            RECT 21.32 1.27 21.58 4.08 ; 
            RECT 23.6 1.27 23.86 4.08 ; 
            RECT 25.88 1.27 26.14 4.08 ; 
            RECT 28.16 1.27 28.42 4.08 ; 
            RECT 30.44 1.27 30.7 4.08 ; 
            RECT 32.72 1.27 32.98 4.08 ; 
            RECT 35 1.27 35.26 4.08 ; 
            RECT 37.28 1.27 37.54 4.08 ; 
            RECT 39.56 1.27 39.82 4.08 ; 
            RECT 41.84 1.27 42.1 4.08 ; 
            RECT 44.12 1.27 44.38 4.08 ; 
            RECT 46.4 1.27 46.66 4.08 ; 
            RECT 0.2 0.2 47.26 0.46 ; 
            RECT 0.2 4.89 47.26 5.15 ; 
            RECT 0.2 0.2 0.46 5.15 ; 
            RECT 47 0.2 47.26 5.15 ; 
            RECT 0.2 4.335 5.155 4.655 ; 
            RECT 42.305 4.335 47.26 4.655 ; 
    END 
END load_mirror 
END LIBRARY 

