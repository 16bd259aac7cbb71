VERSION 5.8 ; 
MACRO mirror_nvt_split ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 7.1 BY 3.71 ;
    PIN d1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 2.755 6.05 3.015 ; 
        END 
    END d1 
    PIN d2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 0.695 6.05 0.955 ; 
        END 
    END d2 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.325 0.205 4.775 0.525 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 2.355 6.05 2.615 ; 
                RECT 1.05 1.095 6.05 1.355 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.35 3.185 6.75 3.505 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 1.125 1.52 1.295 2.19 ; 
            RECT 1.905 1.52 2.075 2.19 ; 
            RECT 2.685 1.52 2.855 2.19 ; 
            RECT 3.465 1.52 3.635 2.19 ; 
            RECT 4.245 1.52 4.415 2.19 ; 
            RECT 5.025 1.52 5.195 2.19 ; 
            RECT 5.805 1.52 5.975 2.19 ; 
            RECT 1.515 3.18 1.685 3.51 ; 
            RECT 2.275 0.2 4.825 0.53 ; 
            RECT 5.415 3.18 5.585 3.51 ; 
            RECT 0.425 1.52 0.595 2.19 ; 
            RECT 6.505 1.52 6.675 2.19 ; 
        LAYER met1 ;
            RECT 1.08 1.065 1.34 2.645 ; 
            RECT 1.86 0.665 2.12 2.18 ; 
            RECT 2.64 1.065 2.9 2.645 ; 
            RECT 3.42 1.53 3.68 3.045 ; 
            RECT 4.2 1.065 4.46 2.645 ; 
            RECT 4.98 0.665 5.24 2.18 ; 
            RECT 5.76 1.065 6.02 2.645 ; 
            RECT 0.38 1.53 0.64 3.505 ; 
            RECT 6.46 1.53 6.72 3.505 ; 
            RECT 0.38 3.185 1.745 3.505 ; 
            RECT 5.355 3.185 6.72 3.505 ; 
    END 
END mirror_nvt_split 
END LIBRARY 

