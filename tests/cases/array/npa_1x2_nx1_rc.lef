VERSION 5.8 ; 
MACRO npa_1x2_nx1_rc
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.630 BY 38.080 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 36.080 19.630 38.080 ; 
        END 
    END C 
    PIN B 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 13.385 2.000 14.385 ; 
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
            RECT 0.180 0.800 0.800 37.280 ; 
            RECT 0.180 37.280 19.450 37.900 ; 
            RECT 2.600 1.580 13.580 2.080 ; 
            RECT 4.560 29.510 5.260 29.800 ; 
            RECT 4.680 2.380 5.140 2.680 ; 
            RECT 4.680 2.380 6.460 2.680 ; 
            RECT 4.680 28.310 5.140 28.610 ; 
            RECT 4.680 28.310 5.140 31.700 ; 
            RECT 4.680 31.460 6.635 31.700 ; 
            RECT 6.000 2.380 6.460 2.680 ; 
            RECT 6.000 28.310 6.460 28.610 ; 
            RECT 6.000 28.310 7.780 28.610 ; 
            RECT 6.175 31.460 8.125 31.700 ; 
            RECT 6.225 33.730 8.075 33.970 ; 
            RECT 6.225 33.730 8.075 35.720 ; 
            RECT 6.800 31.935 7.500 33.490 ; 
            RECT 7.320 1.580 7.780 2.680 ; 
            RECT 7.320 2.380 7.780 2.680 ; 
            RECT 7.320 28.310 7.780 28.610 ; 
            RECT 10.360 29.510 11.060 29.800 ; 
            RECT 10.480 2.380 10.940 2.680 ; 
            RECT 10.480 2.380 12.260 2.680 ; 
            RECT 10.480 28.310 10.940 28.610 ; 
            RECT 10.480 28.310 10.940 31.700 ; 
            RECT 10.480 31.460 12.435 31.700 ; 
            RECT 11.800 2.380 12.260 2.680 ; 
            RECT 11.800 28.310 12.260 28.610 ; 
            RECT 11.800 28.310 13.580 28.610 ; 
            RECT 11.975 31.460 13.925 31.700 ; 
            RECT 12.025 33.730 13.875 33.970 ; 
            RECT 12.025 33.730 13.875 35.720 ; 
            RECT 12.600 31.935 13.300 33.490 ; 
            RECT 13.120 1.580 13.580 2.680 ; 
            RECT 13.120 2.380 13.580 2.680 ; 
            RECT 13.120 28.310 13.580 28.610 ; 
            RECT 18.830 0.800 19.450 37.280 ; 
        LAYER Metal2 ;
            RECT 4.560 29.510 5.260 29.800 ; 
            RECT 5.825 34.120 8.475 35.720 ; 
            RECT 6.225 31.935 8.075 33.490 ; 
            RECT 10.360 29.510 11.060 29.800 ; 
            RECT 11.625 34.120 14.275 35.720 ; 
            RECT 12.025 31.935 13.875 33.490 ; 
        LAYER Metal3 ;
            RECT 4.560 29.510 5.260 29.800 ; 
            RECT 5.825 31.935 8.475 33.490 ; 
            RECT 5.825 34.120 8.475 35.720 ; 
            RECT 10.360 29.510 11.060 29.800 ; 
            RECT 11.625 31.935 14.275 33.490 ; 
            RECT 11.625 34.120 14.275 35.720 ; 
        LAYER Metal4 ;
            RECT 2.000 13.765 13.260 14.385 ; 
            RECT 4.560 29.510 5.260 29.800 ; 
            RECT 5.825 31.935 8.475 33.490 ; 
            RECT 5.825 34.120 8.475 35.720 ; 
            RECT 10.360 29.510 11.060 29.800 ; 
            RECT 11.625 31.935 14.275 33.490 ; 
            RECT 11.625 34.120 14.275 35.720 ; 
        LAYER Metal5 ;
            RECT 4.550 14.985 9.750 29.295 ; 
            RECT 4.560 29.195 5.260 29.610 ; 
            RECT 4.560 29.510 5.260 29.800 ; 
            RECT 5.825 30.400 8.475 33.490 ; 
            RECT 5.825 34.120 8.475 35.720 ; 
            RECT 6.840 13.765 7.460 14.385 ; 
            RECT 10.350 14.985 15.550 29.295 ; 
            RECT 10.360 29.195 11.060 29.610 ; 
            RECT 10.360 29.510 11.060 29.800 ; 
            RECT 11.625 30.400 14.275 33.490 ; 
            RECT 11.625 34.120 14.275 35.720 ; 
            RECT 12.640 13.765 13.260 14.385 ; 
        LAYER TopMetal1 ;
            RECT 0.000 30.080 19.630 32.180 ; 
            RECT 0.470 2.000 2.470 32.180 ; 
            RECT 5.260 15.840 9.040 28.440 ; 
            RECT 5.825 33.820 14.275 35.920 ; 
            RECT 6.330 13.255 7.970 16.840 ; 
            RECT 11.060 15.840 14.840 28.440 ; 
            RECT 12.130 13.255 13.770 16.840 ; 
            RECT 17.630 2.000 19.630 32.180 ; 
        LAYER TopMetal2 ;
            RECT 0.000 33.820 19.630 36.080 ; 
            RECT 0.470 33.820 2.470 36.080 ; 
            RECT 17.630 33.820 19.630 36.080 ; 
    END 
END npa_1x2_nx1_rc 
END LIBRARY 

