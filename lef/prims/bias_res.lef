VERSION 5.8 ; 
MACRO bias_res ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 5.415 BY 12.495 ;
    PIN r0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.035 0.235 1.685 2.325 ; 
        END 
    END r0 
    PIN r1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 4.545 0.235 5.195 2.325 ; 
        END 
    END r1 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.34 0.46 12.15 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 1.705 2.36 ; 
            RECT 1.015 10.135 1.705 12.295 ; 
            RECT 2.185 0.2 2.875 2.36 ; 
            RECT 2.185 10.135 2.875 12.295 ; 
            RECT 3.355 0.2 4.045 2.36 ; 
            RECT 3.355 10.135 4.045 12.295 ; 
            RECT 4.525 0.2 5.215 2.36 ; 
            RECT 4.525 10.135 5.215 12.295 ; 
            RECT 0.245 0.3 0.415 12.19 ; 
        LAYER met1 ;
            RECT 1.035 10.17 2.855 12.26 ; 
            RECT 2.205 0.235 4.025 2.325 ; 
            RECT 3.375 10.17 5.195 12.26 ; 
    END 
END bias_res 
END LIBRARY 

