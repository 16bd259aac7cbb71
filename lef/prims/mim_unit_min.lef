VERSION 5.8 ; 
MACRO mim_unit_min ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 9.83 BY 11.05 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 6.325 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 0 8.3 1 ; 
        END 
    END bot1 
    PIN top2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 8.83 4.725 9.83 9.575 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 10.05 8.3 11.05 ; 
        END 
    END bot2 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 4.54 ; 
            RECT 5.38 0 5.68 8.79 ; 
            RECT 4.15 6.51 4.45 11.05 ; 
            RECT 7.98 2.26 8.28 11.05 ; 
        LAYER met3 ;
            RECT 1.86 2.26 4.14 4.54 ; 
            RECT 1.53 2.26 1.86 4.54 ; 
            RECT 5.69 2.26 7.97 4.54 ; 
            RECT 7.97 2.26 8.3 4.54 ; 
            RECT 1.86 6.51 4.14 8.79 ; 
            RECT 4.14 6.51 4.47 8.79 ; 
            RECT 5.69 6.51 7.97 8.79 ; 
            RECT 5.36 6.51 5.69 8.79 ; 
        LAYER met4 ;
            RECT 2.075 2.475 3.925 4.325 ; 
            RECT 2.5 1.475 3.5 2.475 ; 
            RECT 5.905 2.475 7.755 4.325 ; 
            RECT 6.33 4.325 7.33 5.325 ; 
            RECT 2.075 6.725 3.925 8.575 ; 
            RECT 2.5 8.575 3.5 9.575 ; 
            RECT 5.905 6.725 7.755 8.575 ; 
            RECT 6.33 5.725 7.33 6.725 ; 
            RECT 0 1.475 7.755 2.075 ; 
            RECT 0 5.725 7.755 6.325 ; 
            RECT 2.075 4.725 9.83 5.325 ; 
            RECT 2.075 8.975 9.83 9.575 ; 
    END 
END mim_unit_min 
END LIBRARY 

