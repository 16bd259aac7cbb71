VERSION 5.8 ; 
MACRO mim_dummies ; 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 26.99 BY 30.55 ;
    PIN top1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 1.5 2.975 2.5 22.325 ; 
        END 
    END top1 
    PIN bot1 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 3.03 0 25.46 1 ; 
        END 
    END bot1 
    PIN top2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met4 ;
                RECT 25.99 8.225 26.99 27.575 ; 
        END 
    END top2 
    PIN bot2 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 3.03 29.55 25.46 30.55 ; 
        END 
    END bot2 
    PIN vss 
        DIRECTION INOUT ; 
        USE ANALOG ; 
        PORT 
            LAYER met3 ;
                RECT 0 1.5 25.46 2.5 ; 
                RECT 0 28.05 25.46 29.05 ; 
                RECT 0 1.5 1 29.05 ; 
        END 
    END vss 
    OBS 
        LAYER met2 ;
            RECT 8.88 0 9.18 26.79 ; 
            RECT 14.71 0 15.01 20.54 ; 
            RECT 7.65 10.01 7.95 30.55 ; 
            RECT 13.48 3.76 13.78 30.55 ; 
            RECT 19.31 10.01 19.61 30.55 ; 
            RECT 25.14 10.01 25.44 30.55 ; 
        LAYER met3 ;
            RECT 3.36 3.76 7.64 8.04 ; 
            RECT 3.01 3.76 3.36 8.04 ; 
            RECT 3.36 2.5 7.64 3.76 ; 
            RECT 9.19 3.76 13.47 8.04 ; 
            RECT 13.47 3.76 13.8 8.04 ; 
            RECT 15.02 3.76 19.3 8.04 ; 
            RECT 14.69 3.76 15.02 8.04 ; 
            RECT 20.85 3.76 25.13 8.04 ; 
            RECT 25.13 3.76 25.48 8.04 ; 
            RECT 20.85 2.5 25.13 3.76 ; 
            RECT 3.36 10.01 7.64 14.29 ; 
            RECT 7.64 10.01 7.97 14.29 ; 
            RECT 9.19 10.01 13.47 14.29 ; 
            RECT 8.86 10.01 9.19 14.29 ; 
            RECT 15.02 10.01 19.3 14.29 ; 
            RECT 19.3 10.01 19.63 14.29 ; 
            RECT 20.85 10.01 25.13 14.29 ; 
            RECT 25.13 10.01 25.46 14.29 ; 
            RECT 3.36 16.26 7.64 20.54 ; 
            RECT 7.64 16.26 7.97 20.54 ; 
            RECT 9.19 16.26 13.47 20.54 ; 
            RECT 13.47 16.26 13.8 20.54 ; 
            RECT 15.02 16.26 19.3 20.54 ; 
            RECT 14.69 16.26 15.02 20.54 ; 
            RECT 20.85 16.26 25.13 20.54 ; 
            RECT 25.13 16.26 25.46 20.54 ; 
            RECT 3.36 22.51 7.64 26.79 ; 
            RECT 3.01 22.51 3.36 26.79 ; 
            RECT 3.36 26.79 7.64 28.05 ; 
            RECT 9.19 22.51 13.47 26.79 ; 
            RECT 8.86 22.51 9.19 26.79 ; 
            RECT 15.02 22.51 19.3 26.79 ; 
            RECT 19.3 22.51 19.63 26.79 ; 
            RECT 20.85 22.51 25.13 26.79 ; 
            RECT 25.13 22.51 25.48 26.79 ; 
            RECT 20.85 26.79 25.13 28.05 ; 
        LAYER met4 ;
            RECT 3.575 3.975 7.425 7.825 ; 
            RECT 3.035 4.135 3.575 7.665 ; 
            RECT 9.405 3.975 13.255 7.825 ; 
            RECT 10.83 7.825 11.83 8.825 ; 
            RECT 15.235 3.975 19.085 7.825 ; 
            RECT 16.66 2.975 17.66 3.975 ; 
            RECT 21.065 3.975 24.915 7.825 ; 
            RECT 24.915 4.135 25.455 7.665 ; 
            RECT 3.575 10.225 7.425 14.075 ; 
            RECT 5 14.075 6 15.075 ; 
            RECT 9.405 10.225 13.255 14.075 ; 
            RECT 10.83 9.225 11.83 10.225 ; 
            RECT 15.235 10.225 19.085 14.075 ; 
            RECT 16.66 14.075 17.66 15.075 ; 
            RECT 21.065 10.225 24.915 14.075 ; 
            RECT 22.49 14.075 23.49 15.075 ; 
            RECT 3.575 16.475 7.425 20.325 ; 
            RECT 5 20.325 6 21.325 ; 
            RECT 9.405 16.475 13.255 20.325 ; 
            RECT 10.83 20.325 11.83 21.325 ; 
            RECT 15.235 16.475 19.085 20.325 ; 
            RECT 16.66 15.475 17.66 16.475 ; 
            RECT 21.065 16.475 24.915 20.325 ; 
            RECT 22.49 20.325 23.49 21.325 ; 
            RECT 3.575 22.725 7.425 26.575 ; 
            RECT 3.035 22.885 3.575 26.415 ; 
            RECT 9.405 22.725 13.255 26.575 ; 
            RECT 10.83 21.725 11.83 22.725 ; 
            RECT 15.235 22.725 19.085 26.575 ; 
            RECT 16.66 26.575 17.66 27.575 ; 
            RECT 21.065 22.725 24.915 26.575 ; 
            RECT 24.915 22.885 25.455 26.415 ; 
            RECT 1.5 2.975 24.915 3.575 ; 
            RECT 1.5 9.225 24.915 9.825 ; 
            RECT 1.5 15.475 24.915 16.075 ; 
            RECT 1.5 21.725 24.915 22.325 ; 
            RECT 3.575 8.225 26.99 8.825 ; 
            RECT 3.575 14.475 26.99 15.075 ; 
            RECT 3.575 20.725 26.99 21.325 ; 
            RECT 3.575 26.975 26.99 27.575 ; 
    END 
END mim_dummies 
END LIBRARY 

