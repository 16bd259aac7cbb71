VERSION 5.8 ; 
MACRO pair_nfet_long ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 47.94 BY 4.35 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.34 47.17 1.71 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 2.64 47.17 3.01 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.905 3.335 44.035 3.655 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 6.305 0.695 41.635 1.015 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.99 47.17 2.36 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 3.335 47.77 3.655 ; 
        END 
    END bulk 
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
            RECT 20.045 1.33 20.215 3.02 ; 
            RECT 21.325 1.33 21.495 3.02 ; 
            RECT 22.605 1.33 22.775 3.02 ; 
            RECT 23.885 1.33 24.055 3.02 ; 
            RECT 25.165 1.33 25.335 3.02 ; 
            RECT 26.445 1.33 26.615 3.02 ; 
            RECT 27.725 1.33 27.895 3.02 ; 
            RECT 29.005 1.33 29.175 3.02 ; 
            RECT 30.285 1.33 30.455 3.02 ; 
            RECT 31.565 1.33 31.735 3.02 ; 
            RECT 32.845 1.33 33.015 3.02 ; 
            RECT 34.125 1.33 34.295 3.02 ; 
            RECT 35.405 1.33 35.575 3.02 ; 
            RECT 36.685 1.33 36.855 3.02 ; 
            RECT 37.965 1.33 38.135 3.02 ; 
            RECT 39.245 1.33 39.415 3.02 ; 
            RECT 40.525 1.33 40.695 3.02 ; 
            RECT 41.805 1.33 41.975 3.02 ; 
            RECT 43.085 1.33 43.255 3.02 ; 
            RECT 44.365 1.33 44.535 3.02 ; 
            RECT 45.645 1.33 45.815 3.02 ; 
            RECT 46.925 1.33 47.095 3.02 ; 
            RECT 1.275 3.33 3.145 3.66 ; 
            RECT 3.835 3.33 5.705 3.66 ; 
            RECT 6.315 0.69 10.905 1.02 ; 
            RECT 11.435 3.33 16.025 3.66 ; 
            RECT 16.555 0.69 21.145 1.02 ; 
            RECT 21.675 3.33 26.265 3.66 ; 
            RECT 26.795 0.69 31.385 1.02 ; 
            RECT 31.915 3.33 36.505 3.66 ; 
            RECT 37.035 0.69 41.625 1.02 ; 
            RECT 42.235 3.33 44.105 3.66 ; 
            RECT 44.795 3.33 46.665 3.66 ; 
            RECT 0.165 0.245 47.775 0.415 ; 
            RECT 0.165 3.935 47.775 4.105 ; 
            RECT 0.245 0.165 0.415 4.185 ; 
            RECT 47.525 0.165 47.695 4.185 ; 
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
            RECT 20 1.31 20.26 3.04 ; 
            RECT 21.28 1.31 21.54 3.04 ; 
            RECT 22.56 1.31 22.82 3.04 ; 
            RECT 23.84 1.31 24.1 3.04 ; 
            RECT 25.12 1.31 25.38 3.04 ; 
            RECT 26.4 1.31 26.66 3.04 ; 
            RECT 27.68 1.31 27.94 3.04 ; 
            RECT 28.96 1.31 29.22 3.04 ; 
            RECT 30.24 1.31 30.5 3.04 ; 
            RECT 31.52 1.31 31.78 3.04 ; 
            RECT 32.8 1.31 33.06 3.04 ; 
            RECT 34.08 1.31 34.34 3.04 ; 
            RECT 35.36 1.31 35.62 3.04 ; 
            RECT 36.64 1.31 36.9 3.04 ; 
            RECT 37.92 1.31 38.18 3.04 ; 
            RECT 39.2 1.31 39.46 3.04 ; 
            RECT 40.48 1.31 40.74 3.04 ; 
            RECT 41.76 1.31 42.02 3.04 ; 
            RECT 43.04 1.31 43.3 3.04 ; 
            RECT 44.32 1.31 44.58 3.04 ; 
            RECT 45.6 1.31 45.86 3.04 ; 
            RECT 46.88 1.31 47.14 3.04 ; 
            RECT 0.2 0.2 47.74 0.46 ; 
            RECT 0.2 3.89 47.74 4.15 ; 
            RECT 0.2 0.2 0.46 4.15 ; 
            RECT 47.48 0.2 47.74 4.15 ; 
            RECT 0.2 3.335 3.075 3.655 ; 
            RECT 44.865 3.335 47.74 3.655 ; 
    END 
END pair_nfet_long 
END LIBRARY 

