VERSION 5.8 ; 
MACRO pair_nlvt_abab ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.64 BY 3.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 0.67 4.87 1.04 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.97 4.87 2.34 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.865 2.665 2.515 2.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.125 0.025 3.775 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.32 4.87 1.69 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 2.665 5.47 2.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.845 0.66 1.015 2.35 ; 
            RECT 1.475 0.66 1.645 2.35 ; 
            RECT 2.105 0.66 2.275 2.35 ; 
            RECT 2.735 0.66 2.905 2.35 ; 
            RECT 3.365 0.66 3.535 2.35 ; 
            RECT 3.995 0.66 4.165 2.35 ; 
            RECT 4.625 0.66 4.795 2.35 ; 
            RECT 1.16 2.66 1.33 2.99 ; 
            RECT 1.765 2.66 2.615 2.99 ; 
            RECT 3.025 0.02 3.875 0.35 ; 
            RECT 4.31 2.66 4.48 2.99 ; 
            RECT 0.245 0.66 0.415 2.35 ; 
            RECT 5.225 0.66 5.395 2.35 ; 
        LAYER met1 ;
            RECT 0.8 0.64 1.06 2.37 ; 
            RECT 1.43 0.64 1.69 2.37 ; 
            RECT 2.06 0.64 2.32 2.37 ; 
            RECT 2.69 0.64 2.95 2.37 ; 
            RECT 3.32 0.64 3.58 2.37 ; 
            RECT 3.95 0.64 4.21 2.37 ; 
            RECT 4.58 0.64 4.84 2.37 ; 
            RECT 0.2 0.64 0.46 2.985 ; 
            RECT 5.18 0.64 5.44 2.985 ; 
            RECT 0.2 2.665 1.39 2.985 ; 
            RECT 4.25 2.665 5.44 2.985 ; 
    END 
END pair_nlvt_abab 
END LIBRARY 

