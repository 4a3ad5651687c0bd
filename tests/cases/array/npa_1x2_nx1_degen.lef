VERSION 5.8 ; 
MACRO npa_1x2_nx1_degen
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 17.370 BY 18.005 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 16.005 17.370 18.005 ; 
        END 
    END C 
    PIN B 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 5.660 2.000 6.660 ; 
        END 
    END B 
    PIN E 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.000 0.000 17.370 2.000 ; 
        END 
    END E 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.180 0.180 17.190 0.800 ; 
        END 
    END SUB 
    OBS 
        LAYER Metal1 ;
            RECT 0.180 0.800 0.800 17.205 ; 
            RECT 0.180 17.205 17.190 17.825 ; 
            RECT 1.400 6.010 12.230 6.310 ; 
            RECT 3.970 2.250 7.930 3.360 ; 
            RECT 3.970 3.060 7.930 3.360 ; 
            RECT 3.970 4.120 7.930 4.420 ; 
            RECT 3.970 4.120 7.930 5.230 ; 
            RECT 4.975 11.385 6.925 11.625 ; 
            RECT 5.025 13.655 6.875 13.895 ; 
            RECT 5.025 13.655 6.875 15.645 ; 
            RECT 5.470 6.010 6.430 6.310 ; 
            RECT 5.470 8.235 6.430 8.535 ; 
            RECT 5.470 8.235 6.430 11.625 ; 
            RECT 5.600 11.860 6.300 13.415 ; 
            RECT 9.770 2.250 13.730 3.360 ; 
            RECT 9.770 3.060 13.730 3.360 ; 
            RECT 9.770 4.120 13.730 4.420 ; 
            RECT 9.770 4.120 13.730 5.230 ; 
            RECT 10.775 11.385 12.725 11.625 ; 
            RECT 10.825 13.655 12.675 13.895 ; 
            RECT 10.825 13.655 12.675 15.645 ; 
            RECT 11.270 6.010 12.230 6.310 ; 
            RECT 11.270 8.235 12.230 8.535 ; 
            RECT 11.270 8.235 12.230 11.625 ; 
            RECT 11.400 11.860 12.100 13.415 ; 
            RECT 16.570 0.800 17.190 17.205 ; 
        LAYER Metal2 ;
            RECT 3.970 2.250 7.930 3.360 ; 
            RECT 4.625 14.045 7.275 15.645 ; 
            RECT 5.025 4.120 6.875 13.415 ; 
            RECT 5.025 11.860 6.875 13.415 ; 
            RECT 9.770 2.250 13.730 3.360 ; 
            RECT 10.425 14.045 13.075 15.645 ; 
            RECT 10.825 4.120 12.675 13.415 ; 
            RECT 10.825 11.860 12.675 13.415 ; 
        LAYER Metal3 ;
            RECT 3.970 2.250 7.930 3.360 ; 
            RECT 4.625 11.860 7.275 13.415 ; 
            RECT 4.625 14.045 7.275 15.645 ; 
            RECT 5.025 4.120 6.875 13.415 ; 
            RECT 9.770 2.250 13.730 3.360 ; 
            RECT 10.425 11.860 13.075 13.415 ; 
            RECT 10.425 14.045 13.075 15.645 ; 
            RECT 10.825 4.120 12.675 13.415 ; 
        LAYER Metal4 ;
            RECT 3.970 2.250 7.930 3.360 ; 
            RECT 4.625 11.860 7.275 13.415 ; 
            RECT 4.625 14.045 7.275 15.645 ; 
            RECT 9.770 2.250 13.730 3.360 ; 
            RECT 10.425 11.860 13.075 13.415 ; 
            RECT 10.425 14.045 13.075 15.645 ; 
        LAYER Metal5 ;
            RECT 3.970 2.250 7.930 3.360 ; 
            RECT 4.625 10.325 7.275 13.415 ; 
            RECT 4.625 14.045 7.275 15.645 ; 
            RECT 9.770 2.250 13.730 3.360 ; 
            RECT 10.425 10.325 13.075 13.415 ; 
            RECT 10.425 14.045 13.075 15.645 ; 
        LAYER TopMetal1 ;
            RECT 0.000 2.000 17.370 3.680 ; 
            RECT 0.330 2.000 2.330 12.105 ; 
            RECT 4.625 13.745 13.075 15.845 ; 
            RECT 15.370 2.000 17.370 12.105 ; 
        LAYER TopMetal2 ;
            RECT 0.000 13.745 17.370 16.005 ; 
            RECT 0.330 13.745 2.330 16.005 ; 
            RECT 15.370 13.745 17.370 16.005 ; 
    END 
END npa_1x2_nx1_degen 
END LIBRARY 

