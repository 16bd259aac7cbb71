VERSION 5.8 ; 
MACRO mirror_1to4 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 19.78 BY 4.35 ;
    PIN d1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.34 19.01 1.71 ; 
        END 
    END d1 
    PIN d2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 2.64 19.01 3.01 ; 
        END 
    END d2 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.625 0.695 16.155 1.015 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.99 19.01 2.36 ; 
        END 
    END s 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 3.335 19.61 3.655 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 0.845 1.33 1.015 3.02 ; 
            RECT 2.125 1.33 2.295 3.02 ; 
            RECT 3.405 1.33 3.575 3.02 ; 
            RECT 4.685 1.33 4.855 3.02 ; 
            RECT 5.965 1.33 6.135 3.02 ; 
            RECT 7.245 1.33 7.415 3.02 ; 
            RECT 8.525 1.33 8.695 3.02 ; 
            RECT 9.805 1.33 9.975 3.02 ; 
            RECT 11.085 1.33 11.255 3.02 ; 
            RECT 12.365 1.33 12.535 3.02 ; 
            RECT 13.645 1.33 13.815 3.02 ; 
            RECT 14.925 1.33 15.095 3.02 ; 
            RECT 16.205 1.33 16.375 3.02 ; 
            RECT 17.485 1.33 17.655 3.02 ; 
            RECT 18.765 1.33 18.935 3.02 ; 
            RECT 1.275 3.33 3.145 3.66 ; 
            RECT 3.685 0.69 16.095 1.02 ; 
            RECT 16.635 3.33 18.505 3.66 ; 
            RECT 0.165 0.245 19.615 0.415 ; 
            RECT 0.165 3.935 19.615 4.105 ; 
            RECT 0.245 0.165 0.415 4.185 ; 
            RECT 19.365 0.165 19.535 4.185 ; 
        LAYER met1 ;
            RECT 0.8 1.31 1.06 3.04 ; 
            RECT 2.08 1.31 2.34 3.04 ; 
            RECT 3.36 1.31 3.62 3.04 ; 
            RECT 4.64 1.31 4.9 3.04 ; 
            RECT 5.92 1.31 6.18 3.04 ; 
            RECT 7.2 1.31 7.46 3.04 ; 
            RECT 8.48 1.31 8.74 3.04 ; 
            RECT 9.76 1.31 10.02 3.04 ; 
            RECT 11.04 1.31 11.3 3.04 ; 
            RECT 12.32 1.31 12.58 3.04 ; 
            RECT 13.6 1.31 13.86 3.04 ; 
            RECT 14.88 1.31 15.14 3.04 ; 
            RECT 16.16 1.31 16.42 3.04 ; 
            RECT 17.44 1.31 17.7 3.04 ; 
            RECT 18.72 1.31 18.98 3.04 ; 
            RECT 0.2 0.2 19.58 0.46 ; 
            RECT 0.2 3.89 19.58 4.15 ; 
            RECT 0.2 0.2 0.46 4.15 ; 
            RECT 19.32 0.2 19.58 4.15 ; 
            RECT 0.2 3.335 3.075 3.655 ; 
            RECT 16.705 3.335 19.58 3.655 ; 
    END 
END mirror_1to4 
END LIBRARY 

