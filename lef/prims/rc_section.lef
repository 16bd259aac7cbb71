VERSION 5.8 ; 
MACRO rc_section ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 53.72 BY 24.17 ;
    PIN in 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.045 0.235 1.335 2.325 ; 
        END 
    END in 
    PIN out 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 33.42 4.855 34.42 15.705 ; 
        END 
    END out 
    PIN bot 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 34.95 3.38 53.72 4.38 ; 
        END 
    END bot 
    PIN sub 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.415 0.46 11.145 ; 
        END 
    END sub 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met2 ;
                RECT 1.04 9.74 31.04 10 ; 
                RECT 1.04 10.56 31.04 10.82 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 1.365 2.36 ; 
            RECT 1.015 9.2 1.365 11.36 ; 
            RECT 0.245 0.345 0.415 11.215 ; 
        LAYER met1 ;
            RECT 1.045 9.235 1.335 11.325 ; 
            RECT 1.5 9.74 30.58 10.82 ; 
        LAYER met2 ;
            RECT 1.04 10.14 31.04 10.42 ; 
            RECT 34.97 3.38 35.27 24.17 ; 
            RECT 44.8 3.38 45.1 24.17 ; 
        LAYER met3 ;
            RECT 30.69 10.115 31.42 10.445 ; 
            RECT 35.28 5.64 43.56 13.92 ; 
            RECT 34.95 5.64 35.28 13.92 ; 
            RECT 45.11 5.64 53.39 13.92 ; 
            RECT 44.78 5.64 45.11 13.92 ; 
            RECT 35.28 15.89 43.56 24.17 ; 
            RECT 34.95 15.89 35.28 24.17 ; 
            RECT 45.11 15.89 53.39 24.17 ; 
            RECT 44.78 15.89 45.11 24.17 ; 
        LAYER met4 ;
            RECT 35.495 5.855 43.345 13.705 ; 
            RECT 38.92 4.855 39.92 5.855 ; 
            RECT 45.325 5.855 53.175 13.705 ; 
            RECT 48.75 4.855 49.75 5.855 ; 
            RECT 35.495 16.105 43.345 23.955 ; 
            RECT 38.92 15.105 39.92 16.105 ; 
            RECT 45.325 16.105 53.175 23.955 ; 
            RECT 48.75 15.105 49.75 16.105 ; 
            RECT 33.42 4.855 53.175 5.455 ; 
            RECT 33.42 15.105 53.175 15.705 ; 
            RECT 30.99 10.115 33.72 10.445 ; 
    END 
END rc_section 
END LIBRARY 

