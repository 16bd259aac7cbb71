VERSION 5.8 ; 
MACRO pair_phvt_l2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 15.65 BY 11.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 0.71 14.825 3.7 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 7.31 14.825 10.3 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.6 10.665 7.49 10.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 8.16 0.025 12.05 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.825 4.01 14.825 7 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 10.665 15.425 10.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.9 0.58 1.07 10.43 ; 
            RECT 3.18 0.58 3.35 10.43 ; 
            RECT 5.46 0.58 5.63 10.43 ; 
            RECT 7.74 0.58 7.91 10.43 ; 
            RECT 10.02 0.58 10.19 10.43 ; 
            RECT 12.3 0.58 12.47 10.43 ; 
            RECT 14.58 0.58 14.75 10.43 ; 
            RECT 1.19 10.66 3.06 10.99 ; 
            RECT 3.59 10.66 7.5 10.99 ; 
            RECT 8.15 0.02 12.06 0.35 ; 
            RECT 12.59 10.66 14.46 10.99 ; 
            RECT 0.3 0.58 0.47 10.43 ; 
            RECT 15.18 0.58 15.35 10.43 ; 
        LAYER met1 ;
            RECT 0.855 0.68 1.115 10.33 ; 
            RECT 3.135 0.68 3.395 10.33 ; 
            RECT 5.415 0.68 5.675 10.33 ; 
            RECT 7.695 0.68 7.955 10.33 ; 
            RECT 9.975 0.68 10.235 10.33 ; 
            RECT 12.255 0.68 12.515 10.33 ; 
            RECT 14.535 0.68 14.795 10.33 ; 
            RECT 0.255 0.68 0.515 10.985 ; 
            RECT 15.135 0.68 15.395 10.985 ; 
            RECT 0.255 10.665 2.99 10.985 ; 
            RECT 12.66 10.665 15.395 10.985 ; 
    END 
END pair_phvt_l2 
END LIBRARY 

