VERSION 5.8 ; 
MACRO input_pair ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 27.57 BY 27.46 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 1.375 26.745 4.365 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 23.095 26.745 26.085 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.96 26.39 21.21 26.71 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.36 0.75 23.61 1.07 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 12.235 26.745 15.225 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 26.39 27.345 26.71 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.9 1.325 1.07 26.135 ; 
            RECT 2.18 1.325 2.35 26.135 ; 
            RECT 3.46 1.325 3.63 26.135 ; 
            RECT 4.74 1.325 4.91 26.135 ; 
            RECT 6.02 1.325 6.19 26.135 ; 
            RECT 7.3 1.325 7.47 26.135 ; 
            RECT 8.58 1.325 8.75 26.135 ; 
            RECT 9.86 1.325 10.03 26.135 ; 
            RECT 11.14 1.325 11.31 26.135 ; 
            RECT 12.42 1.325 12.59 26.135 ; 
            RECT 13.7 1.325 13.87 26.135 ; 
            RECT 14.98 1.325 15.15 26.135 ; 
            RECT 16.26 1.325 16.43 26.135 ; 
            RECT 17.54 1.325 17.71 26.135 ; 
            RECT 18.82 1.325 18.99 26.135 ; 
            RECT 20.1 1.325 20.27 26.135 ; 
            RECT 21.38 1.325 21.55 26.135 ; 
            RECT 22.66 1.325 22.83 26.135 ; 
            RECT 23.94 1.325 24.11 26.135 ; 
            RECT 25.22 1.325 25.39 26.135 ; 
            RECT 26.5 1.325 26.67 26.135 ; 
            RECT 1.33 26.385 3.2 26.715 ; 
            RECT 3.89 26.385 5.76 26.715 ; 
            RECT 6.37 0.745 10.96 1.075 ; 
            RECT 11.57 26.385 13.44 26.715 ; 
            RECT 14.13 0.745 16 1.075 ; 
            RECT 16.61 26.385 21.2 26.715 ; 
            RECT 21.81 0.745 23.68 1.075 ; 
            RECT 24.37 26.385 26.24 26.715 ; 
            RECT 0.22 0.3 27.35 0.47 ; 
            RECT 0.22 26.99 27.35 27.16 ; 
            RECT 0.3 0.22 0.47 27.24 ; 
            RECT 27.1 0.22 27.27 27.24 ; 
        LAYER met1 ;
            RECT 0.855 1.345 1.115 26.115 ; 
            RECT 2.135 1.345 2.395 26.115 ; 
            RECT 3.415 1.345 3.675 26.115 ; 
            RECT 4.695 1.345 4.955 26.115 ; 
            RECT 5.975 1.345 6.235 26.115 ; 
            RECT 7.255 1.345 7.515 26.115 ; 
            RECT 8.535 1.345 8.795 26.115 ; 
            RECT 9.815 1.345 10.075 26.115 ; 
            RECT 11.095 1.345 11.355 26.115 ; 
            RECT 12.375 1.345 12.635 26.115 ; 
            RECT 13.655 1.345 13.915 26.115 ; 
            RECT 14.935 1.345 15.195 26.115 ; 
            RECT 16.215 1.345 16.475 26.115 ; 
            RECT 17.495 1.345 17.755 26.115 ; 
            RECT 18.775 1.345 19.035 26.115 ; 
            RECT 20.055 1.345 20.315 26.115 ; 
            RECT 21.335 1.345 21.595 26.115 ; 
            RECT 22.615 1.345 22.875 26.115 ; 
            RECT 23.895 1.345 24.155 26.115 ; 
            RECT 25.175 1.345 25.435 26.115 ; 
            RECT 26.455 1.345 26.715 26.115 ; 
            RECT 0.255 0.255 27.315 0.515 ; 
            RECT 0.255 26.945 27.315 27.205 ; 
            RECT 0.255 0.255 0.515 27.205 ; 
            RECT 27.055 0.255 27.315 27.205 ; 
            RECT 0.255 26.39 3.13 26.71 ; 
            RECT 24.44 26.39 27.315 26.71 ; 
    END 
END input_pair 
END LIBRARY 

