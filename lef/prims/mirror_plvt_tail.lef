VERSION 5.8 ; 
MACRO mirror_plvt_tail ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 43.01 BY 6.46 ;
    PIN d1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 1.495 42.185 2.15 ; 
        END 
    END d1 
    PIN d2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 2.43 42.185 3.085 ; 
        END 
    END d2 
    PIN d3 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 4.31 42.185 4.965 ; 
        END 
    END d3 
    PIN g 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 5.88 0.75 37.13 1.07 ; 
        END 
    END g 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 3.365 42.185 4.02 ; 
        END 
    END s 
    PIN vdd 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 5.39 42.785 5.71 ; 
        END 
    END vdd 
    OBS 
        LAYER li1 ;
            RECT 0.9 1.365 1.07 5.095 ; 
            RECT 3.18 1.365 3.35 5.095 ; 
            RECT 5.46 1.365 5.63 5.095 ; 
            RECT 7.74 1.365 7.91 5.095 ; 
            RECT 10.02 1.365 10.19 5.095 ; 
            RECT 12.3 1.365 12.47 5.095 ; 
            RECT 14.58 1.365 14.75 5.095 ; 
            RECT 16.86 1.365 17.03 5.095 ; 
            RECT 19.14 1.365 19.31 5.095 ; 
            RECT 21.42 1.365 21.59 5.095 ; 
            RECT 23.7 1.365 23.87 5.095 ; 
            RECT 25.98 1.365 26.15 5.095 ; 
            RECT 28.26 1.365 28.43 5.095 ; 
            RECT 30.54 1.365 30.71 5.095 ; 
            RECT 32.82 1.365 32.99 5.095 ; 
            RECT 35.1 1.365 35.27 5.095 ; 
            RECT 37.38 1.365 37.55 5.095 ; 
            RECT 39.66 1.365 39.83 5.095 ; 
            RECT 41.94 1.365 42.11 5.095 ; 
            RECT 1.31 5.385 5.22 5.715 ; 
            RECT 5.78 0.745 37.23 1.075 ; 
            RECT 37.79 5.385 41.7 5.715 ; 
            RECT 0.22 0.3 42.79 0.47 ; 
            RECT 0.22 5.99 42.79 6.16 ; 
            RECT 0.3 0.22 0.47 6.24 ; 
            RECT 42.54 0.22 42.71 6.24 ; 
        LAYER met1 ;
            RECT 0.855 1.465 1.115 4.995 ; 
            RECT 3.135 1.465 3.395 4.995 ; 
            RECT 5.415 1.465 5.675 4.995 ; 
            RECT 7.695 1.465 7.955 4.995 ; 
            RECT 9.975 1.465 10.235 4.995 ; 
            RECT 12.255 1.465 12.515 4.995 ; 
            RECT 14.535 1.465 14.795 4.995 ; 
            RECT 16.815 1.465 17.075 4.995 ; 
            RECT 19.095 1.465 19.355 4.995 ; 
            RECT 21.375 1.465 21.635 4.995 ; 
            RECT 23.655 1.465 23.915 4.995 ; 
            RECT 25.935 1.465 26.195 4.995 ; 
            RECT 28.215 1.465 28.475 4.995 ; 
            RECT 30.495 1.465 30.755 4.995 ; 
            RECT 32.775 1.465 33.035 4.995 ; 
            RECT 35.055 1.465 35.315 4.995 ; 
            RECT 37.335 1.465 37.595 4.995 ; 
            RECT 39.615 1.465 39.875 4.995 ; 
            RECT 41.895 1.465 42.155 4.995 ; 
            RECT 0.255 0.255 42.755 0.515 ; 
            RECT 0.255 5.945 42.755 6.205 ; 
            RECT 0.255 0.255 0.515 6.205 ; 
            RECT 42.495 0.255 42.755 6.205 ; 
            RECT 0.255 5.39 5.21 5.71 ; 
            RECT 37.8 5.39 42.755 5.71 ; 
    END 
END mirror_plvt_tail 
END LIBRARY 

