VERSION 5.8 ; 
MACRO pair_nvt_l0p5 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 10.22 BY 5.37 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 0.95 9.17 1.92 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 3.45 9.17 4.42 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.445 4.845 7.775 5.165 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.885 0.205 6.335 0.525 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.05 2.2 9.17 3.17 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.35 4.845 9.87 5.165 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 1.125 0.82 1.295 4.55 ; 
            RECT 1.905 0.82 2.075 4.55 ; 
            RECT 2.685 0.82 2.855 4.55 ; 
            RECT 3.465 0.82 3.635 4.55 ; 
            RECT 4.245 0.82 4.415 4.55 ; 
            RECT 5.025 0.82 5.195 4.55 ; 
            RECT 5.805 0.82 5.975 4.55 ; 
            RECT 6.585 0.82 6.755 4.55 ; 
            RECT 7.365 0.82 7.535 4.55 ; 
            RECT 8.145 0.82 8.315 4.55 ; 
            RECT 8.925 0.82 9.095 4.55 ; 
            RECT 1.515 4.84 1.685 5.17 ; 
            RECT 2.345 4.84 3.195 5.17 ; 
            RECT 3.835 0.2 6.385 0.53 ; 
            RECT 7.025 4.84 7.875 5.17 ; 
            RECT 8.535 4.84 8.705 5.17 ; 
            RECT 0.425 0.82 0.595 4.55 ; 
            RECT 9.625 0.82 9.795 4.55 ; 
        LAYER met1 ;
            RECT 1.08 0.92 1.34 4.45 ; 
            RECT 1.86 0.92 2.12 4.45 ; 
            RECT 2.64 0.92 2.9 4.45 ; 
            RECT 3.42 0.92 3.68 4.45 ; 
            RECT 4.2 0.92 4.46 4.45 ; 
            RECT 4.98 0.92 5.24 4.45 ; 
            RECT 5.76 0.92 6.02 4.45 ; 
            RECT 6.54 0.92 6.8 4.45 ; 
            RECT 7.32 0.92 7.58 4.45 ; 
            RECT 8.1 0.92 8.36 4.45 ; 
            RECT 8.88 0.92 9.14 4.45 ; 
            RECT 0.38 0.92 0.64 5.165 ; 
            RECT 9.58 0.92 9.84 5.165 ; 
            RECT 0.38 4.845 1.745 5.165 ; 
            RECT 8.475 4.845 9.84 5.165 ; 
    END 
END pair_nvt_l0p5 
END LIBRARY 

