VERSION 5.8 ; 
MACRO pair_pfet_bare ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 6.37 BY 2.82 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 0.575 5.545 0.945 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 1.875 5.545 2.245 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.39 2.475 4.98 2.795 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.5 0.025 3.87 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 1.225 5.545 1.595 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 2.475 6.145 2.795 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.565 1.07 2.255 ; 
            RECT 1.45 0.565 1.62 2.255 ; 
            RECT 2 0.565 2.17 2.255 ; 
            RECT 2.55 0.565 2.72 2.255 ; 
            RECT 3.1 0.565 3.27 2.255 ; 
            RECT 3.65 0.565 3.82 2.255 ; 
            RECT 4.2 0.565 4.37 2.255 ; 
            RECT 4.75 0.565 4.92 2.255 ; 
            RECT 5.3 0.565 5.47 2.255 ; 
            RECT 1.28 2.47 1.79 2.8 ; 
            RECT 2.42 0.02 3.95 0.35 ; 
            RECT 4.58 2.47 5.09 2.8 ; 
            RECT 0.3 0.565 0.47 2.255 ; 
            RECT 5.9 0.565 6.07 2.255 ; 
        LAYER met1 ;
            RECT 0.855 0.545 1.115 2.275 ; 
            RECT 1.405 0.545 1.665 2.275 ; 
            RECT 1.955 0.545 2.215 2.275 ; 
            RECT 2.505 0.545 2.765 2.275 ; 
            RECT 3.055 0.545 3.315 2.275 ; 
            RECT 3.605 0.545 3.865 2.275 ; 
            RECT 4.155 0.545 4.415 2.275 ; 
            RECT 4.705 0.545 4.965 2.275 ; 
            RECT 5.255 0.545 5.515 2.275 ; 
            RECT 0.255 0.545 0.515 2.795 ; 
            RECT 5.855 0.545 6.115 2.795 ; 
            RECT 0.255 2.475 0.515 2.795 ; 
            RECT 5.855 2.475 6.115 2.795 ; 
    END 
END pair_pfet_bare 
END LIBRARY 

