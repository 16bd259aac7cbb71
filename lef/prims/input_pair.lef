VERSION 5.8 ; 
MACRO input_pair ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 28.61 BY 26.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.905 0.65 24.705 3.64 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.905 22.37 24.705 25.36 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.2 25.665 24.41 25.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.76 0.025 21.85 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.905 11.51 24.705 14.5 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 25.665 28.385 25.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.3 0.6 0.47 25.41 ; 
            RECT 0.9 0.6 1.07 25.41 ; 
            RECT 2.18 0.6 2.35 25.41 ; 
            RECT 3.46 0.6 3.63 25.41 ; 
            RECT 1.12 25.74 2.13 25.91 ; 
            RECT 2.4 25.74 3.41 25.91 ; 
            RECT 3.98 0.6 4.15 25.41 ; 
            RECT 5.26 0.6 5.43 25.41 ; 
            RECT 6.54 0.6 6.71 25.41 ; 
            RECT 7.82 0.6 7.99 25.41 ; 
            RECT 9.1 0.6 9.27 25.41 ; 
            RECT 10.38 0.6 10.55 25.41 ; 
            RECT 11.66 0.6 11.83 25.41 ; 
            RECT 12.94 0.6 13.11 25.41 ; 
            RECT 14.22 0.6 14.39 25.41 ; 
            RECT 15.5 0.6 15.67 25.41 ; 
            RECT 16.78 0.6 16.95 25.41 ; 
            RECT 18.06 0.6 18.23 25.41 ; 
            RECT 19.34 0.6 19.51 25.41 ; 
            RECT 20.62 0.6 20.79 25.41 ; 
            RECT 21.9 0.6 22.07 25.41 ; 
            RECT 23.18 0.6 23.35 25.41 ; 
            RECT 24.46 0.6 24.63 25.41 ; 
            RECT 4.2 25.74 5.21 25.91 ; 
            RECT 5.48 25.74 6.49 25.91 ; 
            RECT 6.76 0.1 7.77 0.27 ; 
            RECT 8.04 0.1 9.05 0.27 ; 
            RECT 9.32 0.1 10.33 0.27 ; 
            RECT 10.6 0.1 11.61 0.27 ; 
            RECT 11.88 25.74 12.89 25.91 ; 
            RECT 13.16 25.74 14.17 25.91 ; 
            RECT 14.44 25.74 15.45 25.91 ; 
            RECT 15.72 25.74 16.73 25.91 ; 
            RECT 17 0.1 18.01 0.27 ; 
            RECT 18.28 0.1 19.29 0.27 ; 
            RECT 19.56 0.1 20.57 0.27 ; 
            RECT 20.84 0.1 21.85 0.27 ; 
            RECT 22.12 25.74 23.13 25.91 ; 
            RECT 23.4 25.74 24.41 25.91 ; 
            RECT 24.98 0.6 25.15 25.41 ; 
            RECT 26.26 0.6 26.43 25.41 ; 
            RECT 27.54 0.6 27.71 25.41 ; 
            RECT 25.2 25.74 26.21 25.91 ; 
            RECT 26.48 25.74 27.49 25.91 ; 
            RECT 28.14 0.6 28.31 25.41 ; 
        LAYER met1 ;
            RECT 0.255 25.665 3.675 25.985 ; 
            RECT 24.935 25.665 28.355 25.985 ; 
            RECT 0.255 0.62 0.515 25.985 ; 
            RECT 0.855 0.62 1.115 25.985 ; 
            RECT 2.135 0.62 2.395 25.985 ; 
            RECT 3.415 0.62 3.675 25.985 ; 
            RECT 24.935 0.62 25.195 25.985 ; 
            RECT 26.215 0.62 26.475 25.985 ; 
            RECT 27.495 0.62 27.755 25.985 ; 
            RECT 28.095 0.62 28.355 25.985 ; 
            RECT 3.935 0.62 4.195 25.39 ; 
            RECT 5.215 0.62 5.475 25.39 ; 
            RECT 6.495 0.62 6.755 25.39 ; 
            RECT 7.775 0.62 8.035 25.39 ; 
            RECT 9.055 0.62 9.315 25.39 ; 
            RECT 10.335 0.62 10.595 25.39 ; 
            RECT 11.615 0.62 11.875 25.39 ; 
            RECT 12.895 0.62 13.155 25.39 ; 
            RECT 14.175 0.62 14.435 25.39 ; 
            RECT 15.455 0.62 15.715 25.39 ; 
            RECT 16.735 0.62 16.995 25.39 ; 
            RECT 18.015 0.62 18.275 25.39 ; 
            RECT 19.295 0.62 19.555 25.39 ; 
            RECT 20.575 0.62 20.835 25.39 ; 
            RECT 21.855 0.62 22.115 25.39 ; 
            RECT 23.135 0.62 23.395 25.39 ; 
            RECT 24.415 0.62 24.675 25.39 ; 
    END 
END input_pair 
END LIBRARY 

