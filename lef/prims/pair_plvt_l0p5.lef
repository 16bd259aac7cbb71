VERSION 5.8 ; 
MACRO pair_plvt_l0p5 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 17.57 BY 5.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 0.77 16.745 1.74 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 3.27 16.745 4.24 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3 4.665 14.57 4.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.44 0.025 13.13 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 2.02 16.745 2.99 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 4.665 17.345 4.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.64 1.07 4.37 ; 
            RECT 1.68 0.64 1.85 4.37 ; 
            RECT 2.46 0.64 2.63 4.37 ; 
            RECT 3.24 0.64 3.41 4.37 ; 
            RECT 4.02 0.64 4.19 4.37 ; 
            RECT 4.8 0.64 4.97 4.37 ; 
            RECT 5.58 0.64 5.75 4.37 ; 
            RECT 6.36 0.64 6.53 4.37 ; 
            RECT 7.14 0.64 7.31 4.37 ; 
            RECT 7.92 0.64 8.09 4.37 ; 
            RECT 8.7 0.64 8.87 4.37 ; 
            RECT 9.48 0.64 9.65 4.37 ; 
            RECT 10.26 0.64 10.43 4.37 ; 
            RECT 11.04 0.64 11.21 4.37 ; 
            RECT 11.82 0.64 11.99 4.37 ; 
            RECT 12.6 0.64 12.77 4.37 ; 
            RECT 13.38 0.64 13.55 4.37 ; 
            RECT 14.16 0.64 14.33 4.37 ; 
            RECT 14.94 0.64 15.11 4.37 ; 
            RECT 15.72 0.64 15.89 4.37 ; 
            RECT 16.5 0.64 16.67 4.37 ; 
            RECT 1.34 4.66 2.19 4.99 ; 
            RECT 2.9 4.66 3.75 4.99 ; 
            RECT 4.39 0.02 6.94 0.35 ; 
            RECT 7.51 4.66 10.06 4.99 ; 
            RECT 10.63 0.02 13.18 0.35 ; 
            RECT 13.82 4.66 14.67 4.99 ; 
            RECT 15.38 4.66 16.23 4.99 ; 
            RECT 0.3 0.64 0.47 4.37 ; 
            RECT 17.1 0.64 17.27 4.37 ; 
        LAYER met1 ;
            RECT 0.855 0.74 1.115 4.27 ; 
            RECT 1.635 0.74 1.895 4.27 ; 
            RECT 2.415 0.74 2.675 4.27 ; 
            RECT 3.195 0.74 3.455 4.27 ; 
            RECT 3.975 0.74 4.235 4.27 ; 
            RECT 4.755 0.74 5.015 4.27 ; 
            RECT 5.535 0.74 5.795 4.27 ; 
            RECT 6.315 0.74 6.575 4.27 ; 
            RECT 7.095 0.74 7.355 4.27 ; 
            RECT 7.875 0.74 8.135 4.27 ; 
            RECT 8.655 0.74 8.915 4.27 ; 
            RECT 9.435 0.74 9.695 4.27 ; 
            RECT 10.215 0.74 10.475 4.27 ; 
            RECT 10.995 0.74 11.255 4.27 ; 
            RECT 11.775 0.74 12.035 4.27 ; 
            RECT 12.555 0.74 12.815 4.27 ; 
            RECT 13.335 0.74 13.595 4.27 ; 
            RECT 14.115 0.74 14.375 4.27 ; 
            RECT 14.895 0.74 15.155 4.27 ; 
            RECT 15.675 0.74 15.935 4.27 ; 
            RECT 16.455 0.74 16.715 4.27 ; 
            RECT 0.255 0.74 0.515 4.985 ; 
            RECT 17.055 0.74 17.315 4.985 ; 
            RECT 0.255 4.665 2.09 4.985 ; 
            RECT 15.48 4.665 17.315 4.985 ; 
    END 
END pair_plvt_l0p5 
END LIBRARY 

