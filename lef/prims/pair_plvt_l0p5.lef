VERSION 5.8 ; 
MACRO pair_plvt_l0p5 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 18.61 BY 5.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.905 0.77 15.705 1.74 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.905 3.27 15.705 4.24 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.31 4.665 15.3 4.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.87 0.025 13.74 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 2.905 2.02 15.705 2.99 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 4.665 18.385 4.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.3 0.64 0.47 4.37 ; 
            RECT 0.9 0.64 1.07 4.37 ; 
            RECT 1.68 0.64 1.85 4.37 ; 
            RECT 2.46 0.64 2.63 4.37 ; 
            RECT 1.21 4.74 1.54 4.91 ; 
            RECT 1.99 4.74 2.32 4.91 ; 
            RECT 2.98 0.64 3.15 4.37 ; 
            RECT 3.76 0.64 3.93 4.37 ; 
            RECT 4.54 0.64 4.71 4.37 ; 
            RECT 5.32 0.64 5.49 4.37 ; 
            RECT 6.1 0.64 6.27 4.37 ; 
            RECT 6.88 0.64 7.05 4.37 ; 
            RECT 7.66 0.64 7.83 4.37 ; 
            RECT 8.44 0.64 8.61 4.37 ; 
            RECT 9.22 0.64 9.39 4.37 ; 
            RECT 10 0.64 10.17 4.37 ; 
            RECT 10.78 0.64 10.95 4.37 ; 
            RECT 11.56 0.64 11.73 4.37 ; 
            RECT 12.34 0.64 12.51 4.37 ; 
            RECT 13.12 0.64 13.29 4.37 ; 
            RECT 13.9 0.64 14.07 4.37 ; 
            RECT 14.68 0.64 14.85 4.37 ; 
            RECT 15.46 0.64 15.63 4.37 ; 
            RECT 3.29 4.74 3.62 4.91 ; 
            RECT 4.07 4.74 4.4 4.91 ; 
            RECT 4.85 0.1 5.18 0.27 ; 
            RECT 5.63 0.1 5.96 0.27 ; 
            RECT 6.41 0.1 6.74 0.27 ; 
            RECT 7.19 0.1 7.52 0.27 ; 
            RECT 7.97 4.74 8.3 4.91 ; 
            RECT 8.75 4.74 9.08 4.91 ; 
            RECT 9.53 4.74 9.86 4.91 ; 
            RECT 10.31 4.74 10.64 4.91 ; 
            RECT 11.09 0.1 11.42 0.27 ; 
            RECT 11.87 0.1 12.2 0.27 ; 
            RECT 12.65 0.1 12.98 0.27 ; 
            RECT 13.43 0.1 13.76 0.27 ; 
            RECT 14.21 4.74 14.54 4.91 ; 
            RECT 14.99 4.74 15.32 4.91 ; 
            RECT 15.98 0.64 16.15 4.37 ; 
            RECT 16.76 0.64 16.93 4.37 ; 
            RECT 17.54 0.64 17.71 4.37 ; 
            RECT 16.29 4.74 16.62 4.91 ; 
            RECT 17.07 4.74 17.4 4.91 ; 
            RECT 18.14 0.64 18.31 4.37 ; 
        LAYER met1 ;
            RECT 0.255 4.665 2.675 4.985 ; 
            RECT 15.935 4.665 18.355 4.985 ; 
            RECT 0.255 0.74 0.515 4.985 ; 
            RECT 0.855 0.74 1.115 4.985 ; 
            RECT 1.635 0.74 1.895 4.985 ; 
            RECT 2.415 0.74 2.675 4.985 ; 
            RECT 15.935 0.74 16.195 4.985 ; 
            RECT 16.715 0.74 16.975 4.985 ; 
            RECT 17.495 0.74 17.755 4.985 ; 
            RECT 18.095 0.74 18.355 4.985 ; 
            RECT 2.935 0.74 3.195 4.27 ; 
            RECT 3.715 0.74 3.975 4.27 ; 
            RECT 4.495 0.74 4.755 4.27 ; 
            RECT 5.275 0.74 5.535 4.27 ; 
            RECT 6.055 0.74 6.315 4.27 ; 
            RECT 6.835 0.74 7.095 4.27 ; 
            RECT 7.615 0.74 7.875 4.27 ; 
            RECT 8.395 0.74 8.655 4.27 ; 
            RECT 9.175 0.74 9.435 4.27 ; 
            RECT 9.955 0.74 10.215 4.27 ; 
            RECT 10.735 0.74 10.995 4.27 ; 
            RECT 11.515 0.74 11.775 4.27 ; 
            RECT 12.295 0.74 12.555 4.27 ; 
            RECT 13.075 0.74 13.335 4.27 ; 
            RECT 13.855 0.74 14.115 4.27 ; 
            RECT 14.635 0.74 14.895 4.27 ; 
            RECT 15.415 0.74 15.675 4.27 ; 
    END 
END pair_plvt_l0p5 
END LIBRARY 

