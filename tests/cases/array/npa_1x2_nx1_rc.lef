VERSION 5.8 ; 
MACRO npa_1x2_nx1_rc
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.630 BY 38.385 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 36.385 19.630 38.385 ; 
        END 
    END C 
    PIN B 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 13.690 2.000 14.690 ; 
        END 
    END B 
    PIN E 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.000 0.000 19.630 2.000 ; 
        END 
    END E 
    PIN SUB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.180 0.180 19.450 0.800 ; 
        END 
    END SUB 
    PIN BB 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal2 ;
                RECT 0.000 1.330 3.200 2.330 ; 
        END 
    END BB 
    OBS 
        LAYER Metal1 ;
            RECT 0.180 0.800 0.800 37.585 ; 
            RECT 0.180 37.585 19.450 38.205 ; 
            RECT 2.600 1.580 13.580 2.080 ; 
            RECT 4.560 29.815 5.260 30.105 ; 
            RECT 4.680 2.380 5.140 2.680 ; 
            RECT 4.680 2.380 6.460 2.680 ; 
            RECT 4.680 28.615 5.140 28.915 ; 
            RECT 4.680 28.615 5.140 32.005 ; 
            RECT 4.680 31.765 6.635 32.005 ; 
            RECT 6.000 2.380 6.460 2.680 ; 
            RECT 6.000 28.615 6.460 28.915 ; 
            RECT 6.000 28.615 7.780 28.915 ; 
            RECT 6.175 31.765 8.125 32.005 ; 
            RECT 6.225 34.035 8.075 34.275 ; 
            RECT 6.225 34.035 8.075 36.025 ; 
            RECT 6.800 32.240 7.500 33.795 ; 
            RECT 7.320 1.580 7.780 2.680 ; 
            RECT 7.320 2.380 7.780 2.680 ; 
            RECT 7.320 28.615 7.780 28.915 ; 
            RECT 10.360 29.815 11.060 30.105 ; 
            RECT 10.480 2.380 10.940 2.680 ; 
            RECT 10.480 2.380 12.260 2.680 ; 
            RECT 10.480 28.615 10.940 28.915 ; 
            RECT 10.480 28.615 10.940 32.005 ; 
            RECT 10.480 31.765 12.435 32.005 ; 
            RECT 11.800 2.380 12.260 2.680 ; 
            RECT 11.800 28.615 12.260 28.915 ; 
            RECT 11.800 28.615 13.580 28.915 ; 
            RECT 11.975 31.765 13.925 32.005 ; 
            RECT 12.025 34.035 13.875 34.275 ; 
            RECT 12.025 34.035 13.875 36.025 ; 
            RECT 12.600 32.240 13.300 33.795 ; 
            RECT 13.120 1.580 13.580 2.680 ; 
            RECT 13.120 2.380 13.580 2.680 ; 
            RECT 13.120 28.615 13.580 28.915 ; 
            RECT 18.830 0.800 19.450 37.585 ; 
        LAYER Metal2 ;
            RECT 4.560 29.815 5.260 30.105 ; 
            RECT 5.825 34.425 8.475 36.025 ; 
            RECT 6.225 32.240 8.075 33.795 ; 
            RECT 10.360 29.815 11.060 30.105 ; 
            RECT 11.625 34.425 14.275 36.025 ; 
            RECT 12.025 32.240 13.875 33.795 ; 
        LAYER Metal3 ;
            RECT 4.560 29.815 5.260 30.105 ; 
            RECT 5.825 32.240 8.475 33.795 ; 
            RECT 5.825 34.425 8.475 36.025 ; 
            RECT 10.360 29.815 11.060 30.105 ; 
            RECT 11.625 32.240 14.275 33.795 ; 
            RECT 11.625 34.425 14.275 36.025 ; 
        LAYER Metal4 ;
            RECT 2.000 14.070 13.260 14.690 ; 
            RECT 4.560 29.815 5.260 30.105 ; 
            RECT 5.825 32.240 8.475 33.795 ; 
            RECT 5.825 34.425 8.475 36.025 ; 
            RECT 10.360 29.815 11.060 30.105 ; 
            RECT 11.625 32.240 14.275 33.795 ; 
            RECT 11.625 34.425 14.275 36.025 ; 
        LAYER Metal5 ;
            RECT 4.550 15.290 9.750 29.600 ; 
            RECT 4.560 29.500 5.260 29.915 ; 
            RECT 4.560 29.815 5.260 30.105 ; 
            RECT 5.825 30.705 8.475 33.795 ; 
            RECT 5.825 34.425 8.475 36.025 ; 
            RECT 6.840 14.070 7.460 14.690 ; 
            RECT 10.350 15.290 15.550 29.600 ; 
            RECT 10.360 29.500 11.060 29.915 ; 
            RECT 10.360 29.815 11.060 30.105 ; 
            RECT 11.625 30.705 14.275 33.795 ; 
            RECT 11.625 34.425 14.275 36.025 ; 
            RECT 12.640 14.070 13.260 14.690 ; 
        LAYER TopMetal1 ;
            RECT 0.000 30.385 19.630 32.485 ; 
            RECT 0.470 2.000 2.470 32.485 ; 
            RECT 5.260 16.145 9.040 28.745 ; 
            RECT 5.825 34.125 14.275 36.225 ; 
            RECT 6.330 13.560 7.970 17.145 ; 
            RECT 11.060 16.145 14.840 28.745 ; 
            RECT 12.130 13.560 13.770 17.145 ; 
            RECT 17.630 2.000 19.630 32.485 ; 
        LAYER TopMetal2 ;
            RECT 0.000 34.125 19.630 36.385 ; 
            RECT 0.470 34.125 2.470 36.385 ; 
            RECT 17.630 34.125 19.630 36.385 ; 
    END 
END npa_1x2_nx1_rc 
END LIBRARY 

