VERSION 5.8 ; 
MACRO npa_1x2_nx1_rc_degen_sense
    CLASS BLOCK  ;
    ORIGIN 0.000 0.000 ;
    SIZE 19.630 BY 95.185 ;
    PIN C 
        DIRECTION OUTPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER TopMetal2 ;
                RECT 0.000 93.185 19.630 95.185 ; 
        END 
    END C 
    PIN B 
        DIRECTION INPUT ; 
        USE ANALOG ; 
        PORT 
            LAYER Metal4 ;
                RECT 0.000 70.490 2.000 71.490 ; 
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
                RECT 0.000 58.130 3.200 59.130 ; 
        END 
    END BB 
    PIN ES 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal2 ;
                RECT 16.900 5.580 19.630 6.580 ; 
        END 
    END ES 
    OBS 
        LAYER Metal1 ;
            RECT 0.180 0.800 0.800 94.385 ; 
            RECT 0.180 94.385 19.450 95.005 ; 
            RECT 2.600 58.380 13.580 58.880 ; 
            RECT 4.560 86.615 5.260 86.905 ; 
            RECT 4.680 59.180 5.140 59.480 ; 
            RECT 4.680 59.180 6.460 59.480 ; 
            RECT 4.680 85.415 5.140 85.715 ; 
            RECT 4.680 85.415 5.140 88.805 ; 
            RECT 4.680 88.565 6.635 88.805 ; 
            RECT 5.170 2.250 9.130 3.360 ; 
            RECT 5.170 3.060 9.130 3.360 ; 
            RECT 5.170 4.120 9.130 4.420 ; 
            RECT 5.170 4.120 9.130 5.230 ; 
            RECT 6.000 59.180 6.460 59.480 ; 
            RECT 6.000 85.415 6.460 85.715 ; 
            RECT 6.000 85.415 7.780 85.715 ; 
            RECT 6.175 88.565 8.125 88.805 ; 
            RECT 6.225 90.835 8.075 91.075 ; 
            RECT 6.225 90.835 8.075 92.825 ; 
            RECT 6.505 5.830 7.795 6.630 ; 
            RECT 6.505 5.830 17.500 6.330 ; 
            RECT 6.505 6.330 7.795 6.630 ; 
            RECT 6.505 7.390 7.795 7.690 ; 
            RECT 6.800 89.040 7.500 90.595 ; 
            RECT 7.320 58.380 7.780 59.480 ; 
            RECT 7.320 59.180 7.780 59.480 ; 
            RECT 7.320 85.415 7.780 85.715 ; 
            RECT 10.360 86.615 11.060 86.905 ; 
            RECT 10.480 59.180 10.940 59.480 ; 
            RECT 10.480 59.180 12.260 59.480 ; 
            RECT 10.480 85.415 10.940 85.715 ; 
            RECT 10.480 85.415 10.940 88.805 ; 
            RECT 10.480 88.565 12.435 88.805 ; 
            RECT 10.970 2.250 14.930 3.360 ; 
            RECT 10.970 3.060 14.930 3.360 ; 
            RECT 10.970 4.120 14.930 4.420 ; 
            RECT 10.970 4.120 14.930 5.230 ; 
            RECT 11.800 59.180 12.260 59.480 ; 
            RECT 11.800 85.415 12.260 85.715 ; 
            RECT 11.800 85.415 13.580 85.715 ; 
            RECT 11.975 88.565 13.925 88.805 ; 
            RECT 12.025 90.835 13.875 91.075 ; 
            RECT 12.025 90.835 13.875 92.825 ; 
            RECT 12.305 5.830 13.595 6.630 ; 
            RECT 12.305 6.330 13.595 6.630 ; 
            RECT 12.305 7.390 13.595 7.690 ; 
            RECT 12.600 89.040 13.300 90.595 ; 
            RECT 13.120 58.380 13.580 59.480 ; 
            RECT 13.120 59.180 13.580 59.480 ; 
            RECT 13.120 85.415 13.580 85.715 ; 
            RECT 18.830 0.800 19.450 94.385 ; 
        LAYER Metal2 ;
            RECT 4.560 86.615 5.260 86.905 ; 
            RECT 5.170 2.250 9.130 3.360 ; 
            RECT 5.825 91.225 8.475 92.825 ; 
            RECT 6.225 4.120 8.075 90.595 ; 
            RECT 6.225 89.040 8.075 90.595 ; 
            RECT 10.360 86.615 11.060 86.905 ; 
            RECT 10.970 2.250 14.930 3.360 ; 
            RECT 11.625 91.225 14.275 92.825 ; 
            RECT 12.025 4.120 13.875 90.595 ; 
            RECT 12.025 89.040 13.875 90.595 ; 
        LAYER Metal3 ;
            RECT 4.560 86.615 5.260 86.905 ; 
            RECT 5.170 2.250 9.130 3.360 ; 
            RECT 5.825 89.040 8.475 90.595 ; 
            RECT 5.825 91.225 8.475 92.825 ; 
            RECT 6.225 4.120 8.075 90.595 ; 
            RECT 10.360 86.615 11.060 86.905 ; 
            RECT 10.970 2.250 14.930 3.360 ; 
            RECT 11.625 89.040 14.275 90.595 ; 
            RECT 11.625 91.225 14.275 92.825 ; 
            RECT 12.025 4.120 13.875 90.595 ; 
        LAYER Metal4 ;
            RECT 2.000 70.870 13.260 71.490 ; 
            RECT 4.560 86.615 5.260 86.905 ; 
            RECT 5.170 2.250 9.130 3.360 ; 
            RECT 5.825 89.040 8.475 90.595 ; 
            RECT 5.825 91.225 8.475 92.825 ; 
            RECT 6.225 56.320 8.075 57.780 ; 
            RECT 10.360 86.615 11.060 86.905 ; 
            RECT 10.970 2.250 14.930 3.360 ; 
            RECT 11.625 89.040 14.275 90.595 ; 
            RECT 11.625 91.225 14.275 92.825 ; 
            RECT 12.025 56.320 13.875 57.780 ; 
        LAYER Metal5 ;
            RECT 4.550 3.160 9.750 5.430 ; 
            RECT 4.550 5.230 9.750 55.720 ; 
            RECT 4.550 72.090 9.750 86.400 ; 
            RECT 4.560 86.300 5.260 86.715 ; 
            RECT 4.560 86.615 5.260 86.905 ; 
            RECT 5.170 2.250 9.130 3.360 ; 
            RECT 5.825 87.505 8.475 90.595 ; 
            RECT 5.825 91.225 8.475 92.825 ; 
            RECT 6.225 56.320 8.075 57.780 ; 
            RECT 6.840 70.870 7.460 71.490 ; 
            RECT 10.350 3.160 15.550 5.430 ; 
            RECT 10.350 5.230 15.550 55.720 ; 
            RECT 10.350 72.090 15.550 86.400 ; 
            RECT 10.360 86.300 11.060 86.715 ; 
            RECT 10.360 86.615 11.060 86.905 ; 
            RECT 10.970 2.250 14.930 3.360 ; 
            RECT 11.625 87.505 14.275 90.595 ; 
            RECT 11.625 91.225 14.275 92.825 ; 
            RECT 12.025 56.320 13.875 57.780 ; 
            RECT 12.640 70.870 13.260 71.490 ; 
        LAYER TopMetal1 ;
            RECT 0.000 2.000 19.630 3.680 ; 
            RECT 0.470 2.000 2.470 89.285 ; 
            RECT 5.260 5.905 9.040 55.045 ; 
            RECT 5.260 72.945 9.040 85.545 ; 
            RECT 5.825 90.925 14.275 93.025 ; 
            RECT 5.905 54.845 8.395 56.200 ; 
            RECT 5.905 56.000 8.395 58.100 ; 
            RECT 6.330 70.360 7.970 73.945 ; 
            RECT 11.060 5.905 14.840 55.045 ; 
            RECT 11.060 72.945 14.840 85.545 ; 
            RECT 11.705 54.845 14.195 56.200 ; 
            RECT 11.705 56.000 14.195 58.100 ; 
            RECT 12.130 70.360 13.770 73.945 ; 
            RECT 17.630 2.000 19.630 89.285 ; 
        LAYER TopMetal2 ;
            RECT 0.000 90.925 19.630 93.185 ; 
            RECT 0.470 90.925 2.470 93.185 ; 
            RECT 17.630 90.925 19.630 93.185 ; 
    END 
END npa_1x2_nx1_rc_degen_sense 
END LIBRARY 

