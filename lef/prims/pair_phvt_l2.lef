VERSION 5.8 ; 
MACRO pair_phvt_l2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 16.69 BY 11.01 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.625 0.71 13.065 3.7 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.625 7.31 13.065 10.3 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 3.88 10.665 8.25 10.985 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 8.44 0.025 12.81 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 3.625 4.01 13.065 7 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.225 10.665 16.465 10.985 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.3 0.58 0.47 10.43 ; 
            RECT 0.9 0.58 1.07 10.43 ; 
            RECT 3.18 0.58 3.35 10.43 ; 
            RECT 1.11 10.74 3.14 10.91 ; 
            RECT 3.7 0.58 3.87 10.43 ; 
            RECT 5.98 0.58 6.15 10.43 ; 
            RECT 8.26 0.58 8.43 10.43 ; 
            RECT 10.54 0.58 10.71 10.43 ; 
            RECT 12.82 0.58 12.99 10.43 ; 
            RECT 3.91 10.74 5.94 10.91 ; 
            RECT 6.19 10.74 8.22 10.91 ; 
            RECT 8.47 0.1 10.5 0.27 ; 
            RECT 10.75 0.1 12.78 0.27 ; 
            RECT 13.34 0.58 13.51 10.43 ; 
            RECT 15.62 0.58 15.79 10.43 ; 
            RECT 13.55 10.74 15.58 10.91 ; 
            RECT 16.22 0.58 16.39 10.43 ; 
        LAYER met1 ;
            RECT 0.255 10.665 3.395 10.985 ; 
            RECT 13.295 10.665 16.435 10.985 ; 
            RECT 0.255 0.68 0.515 10.985 ; 
            RECT 0.855 0.68 1.115 10.985 ; 
            RECT 3.135 0.68 3.395 10.985 ; 
            RECT 13.295 0.68 13.555 10.985 ; 
            RECT 15.575 0.68 15.835 10.985 ; 
            RECT 16.175 0.68 16.435 10.985 ; 
            RECT 3.655 0.68 3.915 10.33 ; 
            RECT 5.935 0.68 6.195 10.33 ; 
            RECT 8.215 0.68 8.475 10.33 ; 
            RECT 10.495 0.68 10.755 10.33 ; 
            RECT 12.775 0.68 13.035 10.33 ; 
    END 
END pair_phvt_l2 
END LIBRARY 

