VERSION 5.8 ; 
MACRO mim_single ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.13 BY 22.04 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 0 1.475 1 16.575 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 1.53 0 21.13 1 ; 
        END 
    END bot1 
    OBS 
        LAYER met2 ;
            RECT 1.55 0 1.85 22.04 ; 
            RECT 8.38 0 8.68 22.04 ; 
            RECT 15.21 0 15.51 22.04 ; 
        LAYER met3 ;
            RECT 1.86 2.26 7.14 7.54 ; 
            RECT 1.53 2.26 1.86 7.54 ; 
            RECT 8.69 2.26 13.97 7.54 ; 
            RECT 8.36 2.26 8.69 7.54 ; 
            RECT 15.52 2.26 20.8 7.54 ; 
            RECT 15.19 2.26 15.52 7.54 ; 
            RECT 1.86 9.51 7.14 14.79 ; 
            RECT 1.53 9.51 1.86 14.79 ; 
            RECT 8.69 9.51 13.97 14.79 ; 
            RECT 8.36 9.51 8.69 14.79 ; 
            RECT 15.52 9.51 20.8 14.79 ; 
            RECT 15.19 9.51 15.52 14.79 ; 
            RECT 1.86 16.76 7.14 22.04 ; 
            RECT 1.53 16.76 1.86 22.04 ; 
            RECT 8.69 16.76 13.97 22.04 ; 
            RECT 8.36 16.76 8.69 22.04 ; 
            RECT 15.52 16.76 20.8 22.04 ; 
            RECT 15.19 16.76 15.52 22.04 ; 
        LAYER met4 ;
            RECT 2.075 2.475 6.925 7.325 ; 
            RECT 4 1.475 5 2.475 ; 
            RECT 8.905 2.475 13.755 7.325 ; 
            RECT 10.83 1.475 11.83 2.475 ; 
            RECT 15.735 2.475 20.585 7.325 ; 
            RECT 17.66 1.475 18.66 2.475 ; 
            RECT 2.075 9.725 6.925 14.575 ; 
            RECT 4 8.725 5 9.725 ; 
            RECT 8.905 9.725 13.755 14.575 ; 
            RECT 10.83 8.725 11.83 9.725 ; 
            RECT 15.735 9.725 20.585 14.575 ; 
            RECT 17.66 8.725 18.66 9.725 ; 
            RECT 2.075 16.975 6.925 21.825 ; 
            RECT 4 15.975 5 16.975 ; 
            RECT 8.905 16.975 13.755 21.825 ; 
            RECT 10.83 15.975 11.83 16.975 ; 
            RECT 15.735 16.975 20.585 21.825 ; 
            RECT 17.66 15.975 18.66 16.975 ; 
            RECT 0 1.475 20.585 2.075 ; 
            RECT 0 8.725 20.585 9.325 ; 
            RECT 0 15.975 20.585 16.575 ; 
    END 
END mim_single 
END LIBRARY 

