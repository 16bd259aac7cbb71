VERSION 5.8 ; 
MACRO mim_unit_max ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 65.83 BY 67.05 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 34.325 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 0 64.3 1 ; 
        END 
    END bot1 
    PIN top2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 64.83 32.725 65.83 65.575 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 66.05 64.3 67.05 ; 
        END 
    END bot2 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 32.54 ; 
            RECT 33.38 0 33.68 64.79 ; 
            RECT 32.15 34.51 32.45 67.05 ; 
            RECT 63.98 2.26 64.28 67.05 ; 
        LAYER met3 ;
            RECT 1.86 2.26 32.14 32.54 ; 
            RECT 1.53 2.26 1.86 32.54 ; 
            RECT 33.69 2.26 63.97 32.54 ; 
            RECT 63.97 2.26 64.3 32.54 ; 
            RECT 1.86 34.51 32.14 64.79 ; 
            RECT 32.14 34.51 32.47 64.79 ; 
            RECT 33.69 34.51 63.97 64.79 ; 
            RECT 33.36 34.51 33.69 64.79 ; 
        LAYER met4 ;
            RECT 2.075 2.475 31.925 32.325 ; 
            RECT 16.5 1.475 17.5 2.475 ; 
            RECT 33.905 2.475 63.755 32.325 ; 
            RECT 48.33 32.325 49.33 33.325 ; 
            RECT 2.075 34.725 31.925 64.575 ; 
            RECT 16.5 64.575 17.5 65.575 ; 
            RECT 33.905 34.725 63.755 64.575 ; 
            RECT 48.33 33.725 49.33 34.725 ; 
            RECT 0 1.475 63.755 2.075 ; 
            RECT 0 33.725 63.755 34.325 ; 
            RECT 2.075 32.725 65.83 33.325 ; 
            RECT 2.075 64.975 65.83 65.575 ; 
    END 
END mim_unit_max 
END LIBRARY 

