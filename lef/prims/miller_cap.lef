VERSION 5.8 ; 
MACRO miller_cap ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 49.49 BY 51.55 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 38.825 ; 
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
                RECT 48.49 12.725 49.49 50.075 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 50.55 47.96 51.55 ; 
        END 
    END bot2 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 37.04 ; 
            RECT 13.38 0 13.68 49.29 ; 
            RECT 25.21 0 25.51 37.04 ; 
            RECT 37.04 0 37.34 49.29 ; 
            RECT 12.15 14.51 12.45 51.55 ; 
            RECT 23.98 2.26 24.28 51.55 ; 
            RECT 35.81 14.51 36.11 51.55 ; 
            RECT 47.64 2.26 47.94 51.55 ; 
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
            RECT 1.86 26.76 12.14 37.04 ; 
            RECT 1.53 26.76 1.86 37.04 ; 
            RECT 13.69 26.76 23.97 37.04 ; 
            RECT 23.97 26.76 24.3 37.04 ; 
            RECT 25.52 26.76 35.8 37.04 ; 
            RECT 25.19 26.76 25.52 37.04 ; 
            RECT 37.35 26.76 47.63 37.04 ; 
            RECT 47.63 26.76 47.96 37.04 ; 
            RECT 1.86 39.01 12.14 49.29 ; 
            RECT 12.14 39.01 12.47 49.29 ; 
            RECT 13.69 39.01 23.97 49.29 ; 
            RECT 13.36 39.01 13.69 49.29 ; 
            RECT 25.52 39.01 35.8 49.29 ; 
            RECT 35.8 39.01 36.13 49.29 ; 
            RECT 37.35 39.01 47.63 49.29 ; 
            RECT 37.02 39.01 37.35 49.29 ; 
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
            RECT 2.075 26.975 11.925 36.825 ; 
            RECT 6.5 25.975 7.5 26.975 ; 
            RECT 13.905 26.975 23.755 36.825 ; 
            RECT 18.33 36.825 19.33 37.825 ; 
            RECT 25.735 26.975 35.585 36.825 ; 
            RECT 30.16 25.975 31.16 26.975 ; 
            RECT 37.565 26.975 47.415 36.825 ; 
            RECT 41.99 36.825 42.99 37.825 ; 
            RECT 2.075 39.225 11.925 49.075 ; 
            RECT 6.5 49.075 7.5 50.075 ; 
            RECT 13.905 39.225 23.755 49.075 ; 
            RECT 18.33 38.225 19.33 39.225 ; 
            RECT 25.735 39.225 35.585 49.075 ; 
            RECT 30.16 49.075 31.16 50.075 ; 
            RECT 37.565 39.225 47.415 49.075 ; 
            RECT 41.99 38.225 42.99 39.225 ; 
            RECT 0 1.475 47.415 2.075 ; 
            RECT 0 13.725 47.415 14.325 ; 
            RECT 0 25.975 47.415 26.575 ; 
            RECT 0 38.225 47.415 38.825 ; 
            RECT 2.075 12.725 49.49 13.325 ; 
            RECT 2.075 24.975 49.49 25.575 ; 
            RECT 2.075 37.225 49.49 37.825 ; 
            RECT 2.075 49.475 49.49 50.075 ; 
    END 
END miller_cap 
END LIBRARY 

