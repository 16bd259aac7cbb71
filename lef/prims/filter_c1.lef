VERSION 5.8 ; 
MACRO filter_c1 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 49.49 BY 27.05 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 14.325 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 0 47.96 1 ; 
        END 
    END bot1 
    PIN top2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 48.49 12.725 49.49 25.575 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 26.05 47.96 27.05 ; 
        END 
    END bot2 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 12.54 ; 
            RECT 13.38 0 13.68 24.79 ; 
            RECT 25.21 0 25.51 12.54 ; 
            RECT 37.04 0 37.34 24.79 ; 
            RECT 12.15 14.51 12.45 27.05 ; 
            RECT 23.98 2.26 24.28 27.05 ; 
            RECT 35.81 14.51 36.11 27.05 ; 
            RECT 47.64 2.26 47.94 27.05 ; 
        LAYER met3 ;
            RECT 1.86 2.26 12.14 12.54 ; 
            RECT 1.53 2.26 1.86 12.54 ; 
            RECT 13.69 2.26 23.97 12.54 ; 
            RECT 23.97 2.26 24.3 12.54 ; 
            RECT 25.52 2.26 35.8 12.54 ; 
            RECT 25.19 2.26 25.52 12.54 ; 
            RECT 37.35 2.26 47.63 12.54 ; 
            RECT 47.63 2.26 47.96 12.54 ; 
            RECT 1.86 14.51 12.14 24.79 ; 
            RECT 12.14 14.51 12.47 24.79 ; 
            RECT 13.69 14.51 23.97 24.79 ; 
            RECT 13.36 14.51 13.69 24.79 ; 
            RECT 25.52 14.51 35.8 24.79 ; 
            RECT 35.8 14.51 36.13 24.79 ; 
            RECT 37.35 14.51 47.63 24.79 ; 
            RECT 37.02 14.51 37.35 24.79 ; 
        LAYER met4 ;
            RECT 2.075 2.475 11.925 12.325 ; 
            RECT 6.5 1.475 7.5 2.475 ; 
            RECT 13.905 2.475 23.755 12.325 ; 
            RECT 18.33 12.325 19.33 13.325 ; 
            RECT 25.735 2.475 35.585 12.325 ; 
            RECT 30.16 1.475 31.16 2.475 ; 
            RECT 37.565 2.475 47.415 12.325 ; 
            RECT 41.99 12.325 42.99 13.325 ; 
            RECT 2.075 14.725 11.925 24.575 ; 
            RECT 6.5 24.575 7.5 25.575 ; 
            RECT 13.905 14.725 23.755 24.575 ; 
            RECT 18.33 13.725 19.33 14.725 ; 
            RECT 25.735 14.725 35.585 24.575 ; 
            RECT 30.16 24.575 31.16 25.575 ; 
            RECT 37.565 14.725 47.415 24.575 ; 
            RECT 41.99 13.725 42.99 14.725 ; 
            RECT 0 1.475 47.415 2.075 ; 
            RECT 0 13.725 47.415 14.325 ; 
            RECT 2.075 12.725 49.49 13.325 ; 
            RECT 2.075 24.975 49.49 25.575 ; 
    END 
END filter_c1 
END LIBRARY 

