VERSION 5.8 ; 
MACRO npa_1x2_nx1
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.715 BY 13.755 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 11.755 16.715 13.755 ; 
        END 
    END C 
    PIN B 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 1.410 2.000 2.410 ; 
        END 
    END B 
    PIN E 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.000 0.000 16.715 2.000 ; 
        END 
    END E 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.180 0.180 16.535 0.800 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 0.180 0.800 0.800 12.955 ; 
            RECT 0.180 12.955 16.535 13.575 ; 
            RECT 1.400 1.760 12.230 2.060 ; 
            RECT 4.975 7.135 6.925 7.375 ; 
            RECT 5.025 9.405 6.875 9.645 ; 
            RECT 5.025 9.405 6.875 11.395 ; 
            RECT 5.470 1.760 6.430 2.060 ; 
            RECT 5.470 3.985 6.430 4.285 ; 
            RECT 5.470 3.985 6.430 7.375 ; 
            RECT 5.600 7.610 6.300 9.165 ; 
            RECT 10.775 7.135 12.725 7.375 ; 
            RECT 10.825 9.405 12.675 9.645 ; 
            RECT 10.825 9.405 12.675 11.395 ; 
            RECT 11.270 1.760 12.230 2.060 ; 
            RECT 11.270 3.985 12.230 4.285 ; 
            RECT 11.270 3.985 12.230 7.375 ; 
            RECT 11.400 7.610 12.100 9.165 ; 
            RECT 15.915 0.800 16.535 12.955 ; 
        LAYER Metal2 ;
            RECT 4.625 9.795 7.275 11.395 ; 
            RECT 5.025 7.610 6.875 9.165 ; 
            RECT 10.425 9.795 13.075 11.395 ; 
            RECT 10.825 7.610 12.675 9.165 ; 
        LAYER Metal3 ;
            RECT 4.625 7.610 7.275 9.165 ; 
            RECT 4.625 9.795 7.275 11.395 ; 
            RECT 10.425 7.610 13.075 9.165 ; 
            RECT 10.425 9.795 13.075 11.395 ; 
        LAYER Metal4 ;
            RECT 4.625 7.610 7.275 9.165 ; 
            RECT 4.625 9.795 7.275 11.395 ; 
            RECT 10.425 7.610 13.075 9.165 ; 
            RECT 10.425 9.795 13.075 11.395 ; 
        LAYER Metal5 ;
            RECT 4.625 6.075 7.275 9.165 ; 
            RECT 4.625 9.795 7.275 11.395 ; 
            RECT 10.425 6.075 13.075 9.165 ; 
            RECT 10.425 9.795 13.075 11.395 ; 
        LAYER TopMetal1 ;
            RECT 0.000 2.000 16.715 7.855 ; 
            RECT 0.985 2.000 2.985 7.855 ; 
            RECT 4.625 9.495 13.075 11.595 ; 
            RECT 14.715 2.000 16.715 7.855 ; 
        LAYER TopMetal2 ;
            RECT 0.000 9.495 16.715 11.755 ; 
            RECT 0.985 9.495 2.985 11.755 ; 
            RECT 14.715 9.495 16.715 11.755 ; 
    END 
END npa_1x2_nx1 
END LIBRARY 

