VERSION 5.8 ; 
MACRO res_xhigh_0p35 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 3.225 BY 8.06 ;
    PIN r0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.045 0.235 1.335 2.325 ; 
        END 
    END r0 
    PIN r1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 2.705 5.735 2.995 7.825 ; 
        END 
    END r1 
    PIN sub 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.285 0.46 7.775 ; 
        END 
    END sub 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 1.365 2.36 ; 
            RECT 1.015 5.7 1.365 7.86 ; 
            RECT 1.845 0.2 2.195 2.36 ; 
            RECT 1.845 5.7 2.195 7.86 ; 
            RECT 2.675 0.2 3.025 2.36 ; 
            RECT 2.675 5.7 3.025 7.86 ; 
            RECT 0.245 0.295 0.415 7.765 ; 
        LAYER met1 ;
            RECT 1.045 5.735 2.165 7.825 ; 
            RECT 1.875 0.235 2.995 2.325 ; 
    END 
END res_xhigh_0p35 
END LIBRARY 

