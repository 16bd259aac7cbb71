VERSION 5.8 ; 
MACRO pair_nlvt_abab ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 6.68 BY 3.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.92 0.67 4.76 1.04 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.92 1.97 4.76 2.34 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.25 2.665 3.17 2.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.51 0.025 4.43 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.92 1.32 4.76 1.69 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 2.665 6.51 2.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.245 0.66 0.415 2.35 ; 
            RECT 0.845 0.49 1.015 2.52 ; 
            RECT 1.475 0.49 1.645 2.52 ; 
            RECT 1.08 2.74 1.41 2.91 ; 
            RECT 1.995 0.49 2.165 2.52 ; 
            RECT 2.625 0.49 2.795 2.52 ; 
            RECT 3.255 0.49 3.425 2.52 ; 
            RECT 3.885 0.49 4.055 2.52 ; 
            RECT 4.515 0.49 4.685 2.52 ; 
            RECT 2.23 2.74 2.56 2.91 ; 
            RECT 2.86 2.74 3.19 2.91 ; 
            RECT 3.49 0.1 3.82 0.27 ; 
            RECT 4.12 0.1 4.45 0.27 ; 
            RECT 5.035 0.49 5.205 2.52 ; 
            RECT 5.665 0.49 5.835 2.52 ; 
            RECT 5.27 2.74 5.6 2.91 ; 
            RECT 6.265 0.66 6.435 2.35 ; 
        LAYER met1 ;
            RECT 0.2 2.665 1.69 2.985 ; 
            RECT 4.99 2.665 6.48 2.985 ; 
            RECT 0.2 0.64 0.46 2.985 ; 
            RECT 0.8 0.64 1.06 2.985 ; 
            RECT 1.43 0.64 1.69 2.985 ; 
            RECT 4.99 0.64 5.25 2.985 ; 
            RECT 5.62 0.64 5.88 2.985 ; 
            RECT 6.22 0.64 6.48 2.985 ; 
            RECT 1.95 0.64 2.21 2.37 ; 
            RECT 2.58 0.64 2.84 2.37 ; 
            RECT 3.21 0.64 3.47 2.37 ; 
            RECT 3.84 0.64 4.1 2.37 ; 
            RECT 4.47 0.64 4.73 2.37 ; 
    END 
END pair_nlvt_abab 
END LIBRARY 

