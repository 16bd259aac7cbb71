VERSION 5.8 ; 
MACRO filter_c2 ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 41.49 BY 23.05 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 12.325 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 0 39.96 1 ; 
        END 
    END bot1 
    PIN top2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 40.49 10.725 41.49 21.575 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 22.05 39.96 23.05 ; 
        END 
    END bot2 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 10.54 ; 
            RECT 11.38 0 11.68 20.79 ; 
            RECT 21.21 0 21.51 10.54 ; 
            RECT 31.04 0 31.34 20.79 ; 
            RECT 10.15 12.51 10.45 23.05 ; 
            RECT 19.98 2.26 20.28 23.05 ; 
            RECT 29.81 12.51 30.11 23.05 ; 
            RECT 39.64 2.26 39.94 23.05 ; 
        LAYER met3 ;
            RECT 1.86 2.26 10.14 10.54 ; 
            RECT 1.53 2.26 1.86 10.54 ; 
            RECT 11.69 2.26 19.97 10.54 ; 
            RECT 19.97 2.26 20.3 10.54 ; 
            RECT 21.52 2.26 29.8 10.54 ; 
            RECT 21.19 2.26 21.52 10.54 ; 
            RECT 31.35 2.26 39.63 10.54 ; 
            RECT 39.63 2.26 39.96 10.54 ; 
            RECT 1.86 12.51 10.14 20.79 ; 
            RECT 10.14 12.51 10.47 20.79 ; 
            RECT 11.69 12.51 19.97 20.79 ; 
            RECT 11.36 12.51 11.69 20.79 ; 
            RECT 21.52 12.51 29.8 20.79 ; 
            RECT 29.8 12.51 30.13 20.79 ; 
            RECT 31.35 12.51 39.63 20.79 ; 
            RECT 31.02 12.51 31.35 20.79 ; 
        LAYER met4 ;
            RECT 2.075 2.475 9.925 10.325 ; 
            RECT 5.5 1.475 6.5 2.475 ; 
            RECT 11.905 2.475 19.755 10.325 ; 
            RECT 15.33 10.325 16.33 11.325 ; 
            RECT 21.735 2.475 29.585 10.325 ; 
            RECT 25.16 1.475 26.16 2.475 ; 
            RECT 31.565 2.475 39.415 10.325 ; 
            RECT 34.99 10.325 35.99 11.325 ; 
            RECT 2.075 12.725 9.925 20.575 ; 
            RECT 5.5 20.575 6.5 21.575 ; 
            RECT 11.905 12.725 19.755 20.575 ; 
            RECT 15.33 11.725 16.33 12.725 ; 
            RECT 21.735 12.725 29.585 20.575 ; 
            RECT 25.16 20.575 26.16 21.575 ; 
            RECT 31.565 12.725 39.415 20.575 ; 
            RECT 34.99 11.725 35.99 12.725 ; 
            RECT 0 1.475 39.415 2.075 ; 
            RECT 0 11.725 39.415 12.325 ; 
            RECT 2.075 10.725 41.49 11.325 ; 
            RECT 2.075 20.975 41.49 21.575 ; 
    END 
END filter_c2 
END LIBRARY 

