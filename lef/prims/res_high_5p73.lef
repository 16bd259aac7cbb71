VERSION 5.8 ; 
MACRO res_high_5p73 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.155 BY 16.02 ;
    PIN r0 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 1.035 0.235 6.725 2.325 ; 
        END 
    END r0 
    PIN r1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 7.245 0.235 12.935 2.325 ; 
        END 
    END r1 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met1 ;
                RECT 0.2 0.305 0.46 15.715 ; 
        END 
    END vss 
    OBS 
        LAYER li1 ;
            RECT 1.015 0.2 6.745 2.36 ; 
            RECT 1.015 13.66 6.745 15.82 ; 
            RECT 7.225 0.2 12.955 2.36 ; 
            RECT 7.225 13.66 12.955 15.82 ; 
            RECT 0.245 0.365 0.415 15.655 ; 
        LAYER met1 ;
            RECT 1.035 13.695 12.935 15.785 ; 
    END 
END res_high_5p73 
END LIBRARY 

