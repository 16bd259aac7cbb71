VERSION 5.8 ; 
MACRO input_pair ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 27.57 BY 26.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 0.65 26.745 3.64 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 22.37 26.745 25.36 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.96 25.665 21.21 25.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.36 0.025 23.61 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 11.51 26.745 14.5 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 25.665 27.345 25.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.6 1.07 25.41 ; 
            RECT 2.18 0.6 2.35 25.41 ; 
            RECT 3.46 0.6 3.63 25.41 ; 
            RECT 4.74 0.6 4.91 25.41 ; 
            RECT 6.02 0.6 6.19 25.41 ; 
            RECT 7.3 0.6 7.47 25.41 ; 
            RECT 8.58 0.6 8.75 25.41 ; 
            RECT 9.86 0.6 10.03 25.41 ; 
            RECT 11.14 0.6 11.31 25.41 ; 
            RECT 12.42 0.6 12.59 25.41 ; 
            RECT 13.7 0.6 13.87 25.41 ; 
            RECT 14.98 0.6 15.15 25.41 ; 
            RECT 16.26 0.6 16.43 25.41 ; 
            RECT 17.54 0.6 17.71 25.41 ; 
            RECT 18.82 0.6 18.99 25.41 ; 
            RECT 20.1 0.6 20.27 25.41 ; 
            RECT 21.38 0.6 21.55 25.41 ; 
            RECT 22.66 0.6 22.83 25.41 ; 
            RECT 23.94 0.6 24.11 25.41 ; 
            RECT 25.22 0.6 25.39 25.41 ; 
            RECT 26.5 0.6 26.67 25.41 ; 
            RECT 1.33 25.66 3.2 25.99 ; 
            RECT 3.89 25.66 5.76 25.99 ; 
            RECT 6.37 0.02 10.96 0.35 ; 
            RECT 11.57 25.66 13.44 25.99 ; 
            RECT 14.13 0.02 16 0.35 ; 
            RECT 16.61 25.66 21.2 25.99 ; 
            RECT 21.81 0.02 23.68 0.35 ; 
            RECT 24.37 25.66 26.24 25.99 ; 
            RECT 0.3 0.6 0.47 25.41 ; 
            RECT 27.1 0.6 27.27 25.41 ; 
        LAYER met1 ;
            RECT 0.855 0.62 1.115 25.39 ; 
            RECT 2.135 0.62 2.395 25.39 ; 
            RECT 3.415 0.62 3.675 25.39 ; 
            RECT 4.695 0.62 4.955 25.39 ; 
            RECT 5.975 0.62 6.235 25.39 ; 
            RECT 7.255 0.62 7.515 25.39 ; 
            RECT 8.535 0.62 8.795 25.39 ; 
            RECT 9.815 0.62 10.075 25.39 ; 
            RECT 11.095 0.62 11.355 25.39 ; 
            RECT 12.375 0.62 12.635 25.39 ; 
            RECT 13.655 0.62 13.915 25.39 ; 
            RECT 14.935 0.62 15.195 25.39 ; 
            RECT 16.215 0.62 16.475 25.39 ; 
            RECT 17.495 0.62 17.755 25.39 ; 
            RECT 18.775 0.62 19.035 25.39 ; 
            RECT 20.055 0.62 20.315 25.39 ; 
            RECT 21.335 0.62 21.595 25.39 ; 
            RECT 22.615 0.62 22.875 25.39 ; 
            RECT 23.895 0.62 24.155 25.39 ; 
            RECT 25.175 0.62 25.435 25.39 ; 
            RECT 26.455 0.62 26.715 25.39 ; 
            RECT 0.255 0.62 0.515 25.985 ; 
            RECT 27.055 0.62 27.315 25.985 ; 
            RECT 0.255 25.665 3.13 25.985 ; 
            RECT 24.44 25.665 27.315 25.985 ; 
    END 
END input_pair 
END LIBRARY 

