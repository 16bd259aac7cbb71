VERSION 5.8 ; 
MACRO pair_nlvt_min ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 4.44 BY 2.77 ;
    PIN da 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.995 3.67 2.255 ; 
        END 
    END da 
    PIN db 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 0.515 3.67 0.775 ; 
        END 
    END db 
    PIN ga 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.645 2.425 1.935 2.745 ; 
        END 
    END ga 
    PIN gb 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.505 0.025 2.795 0.345 ; 
        END 
    END gb 
    PIN s 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.77 1.595 3.67 1.855 ; 
                RECT 0.77 0.915 3.67 1.175 ; 
        END 
    END s 
    PIN bulk 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 0.17 2.425 4.27 2.745 ; 
        END 
    END bulk 
    OBS 
        LAYER li1 ;
            RECT 0.845 1.22 1.015 1.55 ; 
            RECT 1.275 1.22 1.445 1.55 ; 
            RECT 1.705 1.22 1.875 1.55 ; 
            RECT 2.135 1.22 2.305 1.55 ; 
            RECT 2.565 1.22 2.735 1.55 ; 
            RECT 2.995 1.22 3.165 1.55 ; 
            RECT 3.425 1.22 3.595 1.55 ; 
            RECT 1.06 2.42 1.23 2.75 ; 
            RECT 1.705 2.42 1.875 2.75 ; 
            RECT 2.565 0.02 2.735 0.35 ; 
            RECT 3.21 2.42 3.38 2.75 ; 
            RECT 0.245 1.22 0.415 1.55 ; 
            RECT 4.025 1.22 4.195 1.55 ; 
        LAYER met1 ;
            RECT 0.8 0.885 1.06 1.885 ; 
            RECT 1.23 0.885 1.49 1.885 ; 
            RECT 1.66 1.24 1.92 2.285 ; 
            RECT 2.09 0.885 2.35 1.885 ; 
            RECT 2.52 0.485 2.78 1.53 ; 
            RECT 2.95 0.885 3.21 1.885 ; 
            RECT 3.38 0.885 3.64 1.885 ; 
            RECT 0.2 1.24 0.46 2.745 ; 
            RECT 3.98 1.24 4.24 2.745 ; 
            RECT 0.2 2.425 1.29 2.745 ; 
            RECT 3.15 2.425 4.24 2.745 ; 
    END 
END pair_nlvt_min 
END LIBRARY 

