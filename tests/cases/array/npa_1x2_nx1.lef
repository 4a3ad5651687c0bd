VERSION 5.8 ; 
MACRO npa_1x2_nx1
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 16.715 BY 13.745 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 11.745 16.715 13.745 ; 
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
            RECT 0.180 0.800 0.800 12.945 ; 
            RECT 0.180 12.945 16.535 13.565 ; 
            RECT 1.400 1.760 12.230 2.060 ; 
            RECT 4.975 7.125 6.925 7.365 ; 
            RECT 5.025 9.395 6.875 9.635 ; 
            RECT 5.025 9.395 6.875 11.385 ; 
            RECT 5.470 1.760 6.430 2.060 ; 
            RECT 5.470 3.975 6.430 4.275 ; 
            RECT 5.470 3.975 6.430 7.365 ; 
            RECT 5.600 7.600 6.300 9.155 ; 
            RECT 10.775 7.125 12.725 7.365 ; 
            RECT 10.825 9.395 12.675 9.635 ; 
            RECT 10.825 9.395 12.675 11.385 ; 
            RECT 11.270 1.760 12.230 2.060 ; 
            RECT 11.270 3.975 12.230 4.275 ; 
            RECT 11.270 3.975 12.230 7.365 ; 
            RECT 11.400 7.600 12.100 9.155 ; 
            RECT 15.915 0.800 16.535 12.945 ; 
        LAYER Metal2 ;
            RECT 4.625 9.785 7.275 11.385 ; 
            RECT 5.025 7.600 6.875 9.155 ; 
            RECT 10.425 9.785 13.075 11.385 ; 
            RECT 10.825 7.600 12.675 9.155 ; 
        LAYER Metal3 ;
            RECT 4.625 7.600 7.275 9.155 ; 
            RECT 4.625 9.785 7.275 11.385 ; 
            RECT 10.425 7.600 13.075 9.155 ; 
            RECT 10.425 9.785 13.075 11.385 ; 
        LAYER Metal4 ;
            RECT 4.625 7.600 7.275 9.155 ; 
            RECT 4.625 9.785 7.275 11.385 ; 
            RECT 10.425 7.600 13.075 9.155 ; 
            RECT 10.425 9.785 13.075 11.385 ; 
        LAYER Metal5 ;
            RECT 4.625 6.065 7.275 9.155 ; 
            RECT 4.625 9.785 7.275 11.385 ; 
            RECT 10.425 6.065 13.075 9.155 ; 
            RECT 10.425 9.785 13.075 11.385 ; 
        LAYER TopMetal1 ;
            RECT 0.000 2.000 16.715 7.845 ; 
            RECT 0.985 2.000 2.985 7.845 ; 
            RECT 4.625 9.485 13.075 11.585 ; 
            RECT 14.715 2.000 16.715 7.845 ; 
        LAYER TopMetal2 ;
            RECT 0.000 9.485 16.715 11.745 ; 
            RECT 0.985 9.485 2.985 11.745 ; 
            RECT 14.715 9.485 16.715 11.745 ; 
    END 
END npa_1x2_nx1 
END LIBRARY 

