VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO osa_fa_mirror_1
    CLASS CORE ;
    FOREIGN osa_fa_mirror_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 13.340 BY 5.440 ;
    SYMMETRY X Y ;
    SITE osa_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 7.505 1.445 7.675 1.955 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.425 1.445 8.595 1.955 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 1.445 9.515 1.955 ;
        END
    END CIN
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 13.340 0.240 ;
                RECT 0.000 5.200 13.340 5.680 ;
            LAYER li1 ;
                RECT 0.000 -0.085 13.340 0.085 ;
                RECT 0.000 5.355 13.340 5.525 ;
        END
    END VGND
    PIN VNB
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER pwell ;
                RECT 0.145 -0.085 0.315 0.085 ;
        END
    END VNB
    PIN VPB
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER nwell ;
                RECT 0.145 2.635 0.315 2.805 ;
        END
    END VPB
    PIN VPWR
        DIRECTION INOUT ;
        USE POWER ;
        PORT
            LAYER met1 ;
                RECT 0.000 2.480 13.340 2.960 ;
            LAYER li1 ;
                RECT 1.525 2.635 1.695 2.805 ;
                RECT 4.285 2.635 4.455 2.805 ;
                RECT 5.205 2.635 5.375 2.805 ;
                RECT 7.045 2.635 7.215 2.805 ;
                RECT 9.345 2.635 9.515 2.805 ;
                RECT 10.265 2.635 10.435 2.805 ;
                RECT 10.725 2.635 10.895 2.805 ;
                RECT 11.645 2.635 11.815 2.805 ;
                RECT 12.105 2.635 12.275 2.805 ;
        END
    END VPWR
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 11.185 3.145 11.355 3.655 ;
        END
    END COUT
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 10.725 3.485 10.895 3.995 ;
        END
    END S
    OBS
        LAYER li1 ;
            RECT 0.605 0.330 0.775 0.660 ;
            RECT 1.065 0.330 1.235 0.660 ;
            RECT 1.525 0.085 1.695 0.660 ;
            RECT 1.985 0.330 2.155 0.660 ;
            RECT 2.445 0.330 2.615 0.660 ;
            RECT 0.605 1.470 0.775 2.140 ;
            RECT 1.065 1.470 1.235 2.140 ;
            RECT 1.525 1.470 1.695 2.635 ;
            RECT 1.985 1.470 2.155 2.140 ;
            RECT 2.445 1.470 2.615 2.140 ;
            RECT 0.605 3.300 0.775 3.970 ;
            RECT 1.065 3.300 1.235 3.970 ;
            RECT 1.525 2.805 1.695 3.970 ;
            RECT 1.985 3.300 2.155 3.970 ;
            RECT 2.445 3.300 2.615 3.970 ;
            RECT 0.605 4.780 0.775 5.110 ;
            RECT 1.065 4.780 1.235 5.110 ;
            RECT 1.525 4.780 1.695 5.355 ;
            RECT 1.985 4.780 2.155 5.110 ;
            RECT 2.445 4.780 2.615 5.110 ;
            RECT 3.365 0.330 3.535 0.660 ;
            RECT 3.825 0.330 3.995 0.660 ;
            RECT 4.285 0.085 4.455 0.660 ;
            RECT 4.745 0.330 4.915 0.660 ;
            RECT 5.205 0.085 5.375 0.660 ;
            RECT 5.665 0.330 5.835 0.660 ;
            RECT 6.125 0.330 6.295 0.660 ;
            RECT 3.365 1.470 3.535 2.140 ;
            RECT 3.825 1.470 3.995 2.140 ;
            RECT 4.285 1.470 4.455 2.635 ;
            RECT 4.745 1.470 4.915 2.140 ;
            RECT 5.205 1.470 5.375 2.635 ;
            RECT 5.665 1.470 5.835 2.140 ;
            RECT 6.125 1.470 6.295 2.140 ;
            RECT 3.365 3.300 3.535 3.970 ;
            RECT 3.825 3.300 3.995 3.970 ;
            RECT 4.285 2.805 4.455 3.970 ;
            RECT 4.745 3.300 4.915 3.970 ;
            RECT 5.205 2.805 5.375 3.970 ;
            RECT 5.665 3.300 5.835 3.970 ;
            RECT 6.125 3.300 6.295 3.970 ;
            RECT 3.365 4.780 3.535 5.110 ;
            RECT 3.825 4.780 3.995 5.110 ;
            RECT 4.285 4.780 4.455 5.355 ;
            RECT 4.745 4.780 4.915 5.110 ;
            RECT 5.205 4.780 5.375 5.355 ;
            RECT 5.665 4.780 5.835 5.110 ;
            RECT 6.125 4.780 6.295 5.110 ;
            RECT 7.045 4.780 7.215 5.355 ;
            RECT 8.425 4.780 8.595 5.110 ;
            RECT 8.885 4.780 9.055 5.110 ;
            RECT 9.345 4.780 9.515 5.355 ;
            RECT 9.805 4.780 9.975 5.110 ;
            RECT 10.265 4.780 10.435 5.355 ;
            RECT 7.045 2.805 7.215 3.970 ;
            RECT 8.425 3.300 8.595 3.970 ;
            RECT 8.885 3.300 9.055 3.970 ;
            RECT 9.345 2.805 9.515 3.970 ;
            RECT 9.805 3.300 9.975 3.970 ;
            RECT 10.265 2.805 10.435 3.970 ;
            RECT 10.725 0.085 10.895 0.660 ;
            RECT 11.185 0.330 11.355 0.660 ;
            RECT 11.645 0.085 11.815 0.660 ;
            RECT 12.105 0.330 12.275 0.660 ;
            RECT 10.725 1.470 10.895 2.635 ;
            RECT 11.185 1.470 11.355 2.140 ;
            RECT 11.645 1.470 11.815 2.635 ;
            RECT 12.105 1.470 12.275 2.140 ;
            RECT 12.105 4.780 12.275 5.355 ;
            RECT 12.565 4.780 12.735 5.110 ;
            RECT 12.105 2.805 12.275 3.970 ;
            RECT 12.565 3.300 12.735 3.970 ;
            RECT 0.755 1.105 1.085 1.275 ;
            RECT 1.215 4.165 2.005 4.335 ;
            RECT 2.135 1.105 2.465 1.275 ;
            RECT 3.515 1.105 3.845 1.275 ;
            RECT 3.975 4.165 4.305 4.335 ;
            RECT 4.435 1.105 5.225 1.275 ;
            RECT 5.355 4.165 5.685 4.335 ;
            RECT 5.815 1.105 6.145 1.275 ;
            RECT 7.195 1.105 7.525 1.275 ;
            RECT 7.655 4.165 7.985 4.335 ;
            RECT 8.115 1.105 8.445 1.275 ;
            RECT 8.575 0.425 8.905 0.595 ;
            RECT 9.035 1.105 9.365 1.275 ;
            RECT 9.495 4.165 9.825 4.335 ;
            RECT 9.955 1.105 10.285 1.275 ;
            RECT 10.875 1.105 12.125 1.275 ;
            RECT 12.255 4.165 12.585 4.335 ;
            RECT 1.755 4.165 1.925 4.335 ;
            RECT 4.055 4.165 4.225 4.335 ;
            RECT 5.435 4.165 5.605 4.335 ;
            RECT 7.735 4.165 7.905 4.335 ;
            RECT 9.575 4.165 9.745 4.335 ;
            RECT 7.505 4.165 7.905 4.335 ;
            RECT 7.505 1.955 7.675 4.335 ;
            RECT 0.835 1.105 2.385 1.275 ;
            RECT 2.215 1.105 2.615 1.275 ;
            RECT 2.445 0.935 2.615 1.275 ;
            RECT 4.515 0.935 4.685 1.275 ;
            RECT 7.275 0.765 7.445 1.275 ;
            RECT 10.035 1.105 10.205 1.275 ;
            RECT 8.595 1.445 9.055 1.615 ;
            RECT 3.595 1.105 4.225 1.275 ;
            RECT 5.895 1.105 6.065 1.275 ;
            RECT 8.885 1.785 9.055 2.295 ;
            RECT 8.885 1.785 9.345 1.955 ;
            RECT 9.345 1.105 9.515 1.445 ;
            RECT 9.115 1.105 9.515 1.275 ;
            RECT 8.195 1.105 9.285 1.275 ;
            RECT 11.185 0.425 11.355 0.595 ;
            RECT 12.105 0.425 12.275 0.595 ;
            RECT 12.105 0.425 12.275 0.935 ;
            RECT 12.105 0.765 12.505 0.935 ;
            RECT 12.335 0.765 12.505 1.615 ;
            RECT 12.105 1.445 12.505 1.615 ;
            RECT 12.105 1.445 12.275 1.615 ;
            RECT 11.185 1.445 11.355 1.615 ;
            RECT 11.185 1.955 11.355 3.145 ;
            RECT 0.605 0.425 0.775 0.935 ;
            RECT 0.375 0.765 0.775 0.935 ;
            RECT 0.375 0.765 0.545 1.615 ;
            RECT 0.375 1.445 0.775 1.615 ;
            RECT 0.605 1.955 0.775 3.485 ;
            RECT 0.605 3.825 0.775 5.015 ;
            RECT 0.605 1.955 0.775 2.125 ;
            RECT 2.445 1.955 2.615 2.125 ;
            RECT 2.445 1.445 3.535 1.615 ;
            RECT 3.135 0.765 3.305 1.615 ;
            RECT 3.135 0.765 3.535 0.935 ;
            RECT 3.365 0.425 3.535 0.935 ;
            RECT 2.445 0.425 3.535 0.595 ;
            RECT 2.445 1.955 2.615 3.485 ;
            RECT 2.445 3.825 2.615 5.015 ;
            RECT 2.445 4.845 3.535 5.015 ;
            RECT 3.365 3.825 3.535 5.015 ;
            RECT 3.365 1.955 3.535 2.125 ;
            RECT 6.125 1.955 6.295 2.125 ;
            RECT 6.125 1.955 6.295 3.485 ;
            RECT 6.125 3.825 6.295 5.015 ;
            RECT 6.125 1.445 6.525 1.615 ;
            RECT 6.355 0.765 6.525 1.615 ;
            RECT 6.125 0.765 6.525 0.935 ;
            RECT 6.125 0.425 6.295 0.935 ;
            RECT 6.125 0.255 8.825 0.425 ;
            RECT 8.655 0.255 8.825 0.595 ;
            RECT 8.655 0.425 9.055 0.595 ;
            RECT 8.885 0.425 9.055 0.935 ;
            RECT 10.955 0.935 11.125 1.275 ;
            RECT 12.565 4.505 12.735 5.015 ;
            RECT 12.565 4.505 12.965 4.675 ;
            RECT 12.795 3.825 12.965 4.675 ;
            RECT 12.565 3.825 12.965 3.995 ;
            RECT 12.565 3.825 12.735 3.995 ;
            RECT 10.895 3.825 11.815 3.995 ;
            RECT 8.425 3.825 8.595 5.015 ;
            RECT 8.425 4.505 8.595 4.675 ;
            RECT 12.105 4.165 12.275 4.505 ;
            RECT 12.105 4.165 12.505 4.335 ;
            RECT 8.885 4.845 9.055 5.015 ;
            RECT 9.805 4.845 9.975 5.015 ;
            RECT 1.065 0.425 1.235 0.765 ;
            RECT 1.985 0.425 2.155 0.765 ;
            RECT 2.905 1.785 3.075 4.675 ;
            RECT 1.985 4.675 2.155 5.015 ;
            RECT 1.065 4.675 1.235 5.015 ;
            RECT 3.825 0.425 3.995 0.595 ;
            RECT 4.745 0.425 4.915 0.595 ;
            RECT 5.665 0.425 5.835 0.595 ;
            RECT 6.815 0.595 6.985 1.955 ;
            RECT 6.585 1.785 6.985 1.955 ;
            RECT 6.585 1.785 6.755 5.015 ;
            RECT 5.665 4.845 5.835 5.015 ;
            RECT 4.745 4.845 4.915 5.015 ;
            RECT 3.825 4.845 3.995 5.015 ;
            RECT 1.065 1.615 1.235 1.785 ;
            RECT 1.985 1.615 2.155 1.785 ;
            RECT 1.065 1.955 1.235 3.485 ;
            RECT 1.065 3.315 1.235 3.485 ;
            RECT 1.985 3.315 2.155 3.485 ;
            RECT 3.825 1.615 3.995 1.785 ;
            RECT 4.745 1.615 4.915 1.785 ;
            RECT 5.665 1.615 5.835 1.785 ;
            RECT 3.825 1.955 3.995 3.485 ;
            RECT 3.825 3.315 3.995 3.485 ;
            RECT 4.745 3.315 4.915 3.485 ;
            RECT 5.665 3.315 5.835 3.485 ;
            RECT 8.885 3.315 9.055 3.485 ;
            RECT 9.805 3.315 9.975 3.485 ;
            RECT 12.220 0.625 12.390 0.800 ;
            RECT 0.490 0.625 0.660 0.800 ;
            RECT 3.250 0.625 3.420 0.800 ;
            RECT 6.240 0.625 6.410 0.800 ;
            RECT 3.250 0.525 3.420 0.695 ;
            RECT 12.680 4.640 12.850 4.815 ;
        LAYER met1 ;
            RECT 1.695 4.135 1.985 4.365 ;
            RECT 1.770 4.180 4.210 4.320 ;
            RECT 3.995 4.135 4.285 4.365 ;
            RECT 4.070 4.180 5.590 4.320 ;
            RECT 5.375 4.135 5.665 4.365 ;
            RECT 5.450 4.180 7.890 4.320 ;
            RECT 7.675 4.135 7.965 4.365 ;
            RECT 7.750 4.180 9.730 4.320 ;
            RECT 9.515 4.135 9.805 4.365 ;
            RECT 2.385 0.905 2.675 1.135 ;
            RECT 2.460 0.950 3.750 1.090 ;
            RECT 3.610 0.780 3.750 1.090 ;
            RECT 3.610 0.780 4.670 0.920 ;
            RECT 4.530 0.780 4.670 1.090 ;
            RECT 4.455 0.905 4.745 1.135 ;
            RECT 4.530 0.780 6.510 0.920 ;
            RECT 6.370 0.780 6.510 1.090 ;
            RECT 6.370 0.950 7.430 1.090 ;
            RECT 7.290 0.780 7.430 1.090 ;
            RECT 7.215 0.735 7.505 0.965 ;
            RECT 7.290 0.780 8.580 0.920 ;
            RECT 8.440 0.780 8.580 1.260 ;
            RECT 8.440 1.120 10.190 1.260 ;
            RECT 9.975 1.075 10.265 1.305 ;
            RECT 8.900 1.120 9.040 1.600 ;
            RECT 8.825 1.415 9.115 1.645 ;
            RECT 3.995 1.075 4.285 1.305 ;
            RECT 4.070 1.120 4.210 1.430 ;
            RECT 4.070 1.290 6.050 1.430 ;
            RECT 5.910 1.120 6.050 1.430 ;
            RECT 5.835 1.075 6.125 1.305 ;
            RECT 5.910 1.290 7.200 1.430 ;
            RECT 7.060 1.290 7.200 2.280 ;
            RECT 7.060 2.140 9.040 2.280 ;
            RECT 8.825 2.095 9.115 2.325 ;
            RECT 11.125 0.395 11.415 0.625 ;
            RECT 11.200 0.440 12.260 0.580 ;
            RECT 12.045 0.395 12.335 0.625 ;
            RECT 12.045 1.415 12.335 1.645 ;
            RECT 11.200 1.460 12.260 1.600 ;
            RECT 11.125 1.415 11.415 1.645 ;
            RECT 0.545 1.925 0.835 2.155 ;
            RECT 0.620 1.970 2.600 2.110 ;
            RECT 2.385 1.925 2.675 2.155 ;
            RECT 3.305 1.925 3.595 2.155 ;
            RECT 3.380 1.970 6.280 2.110 ;
            RECT 6.065 1.925 6.355 2.155 ;
            RECT 8.825 0.735 9.115 0.965 ;
            RECT 8.900 0.780 11.110 0.920 ;
            RECT 10.970 0.780 11.110 1.090 ;
            RECT 10.895 0.905 11.185 1.135 ;
            RECT 12.505 3.795 12.795 4.025 ;
            RECT 11.660 3.840 12.720 3.980 ;
            RECT 11.585 3.795 11.875 4.025 ;
            RECT 8.365 4.475 8.655 4.705 ;
            RECT 8.440 4.520 12.260 4.660 ;
            RECT 12.120 4.350 12.260 4.660 ;
            RECT 12.045 4.305 12.335 4.535 ;
            RECT 8.825 4.815 9.115 5.045 ;
            RECT 8.900 4.860 9.960 5.000 ;
            RECT 9.745 4.815 10.035 5.045 ;
            RECT 1.005 0.565 1.295 0.795 ;
            RECT 1.080 0.610 2.140 0.750 ;
            RECT 1.925 0.565 2.215 0.795 ;
            RECT 2.000 0.610 2.140 1.430 ;
            RECT 2.000 1.290 2.600 1.430 ;
            RECT 2.460 1.290 2.600 1.770 ;
            RECT 2.460 1.630 3.060 1.770 ;
            RECT 2.920 1.630 3.060 1.940 ;
            RECT 2.845 1.755 3.135 1.985 ;
            RECT 2.845 4.475 3.135 4.705 ;
            RECT 2.000 4.520 3.060 4.660 ;
            RECT 2.000 4.520 2.140 4.830 ;
            RECT 1.925 4.645 2.215 4.875 ;
            RECT 1.080 4.690 2.140 4.830 ;
            RECT 1.005 4.645 1.295 4.875 ;
            RECT 3.765 0.395 4.055 0.625 ;
            RECT 3.840 0.440 4.900 0.580 ;
            RECT 4.685 0.395 4.975 0.625 ;
            RECT 4.760 0.440 5.820 0.580 ;
            RECT 5.605 0.395 5.895 0.625 ;
            RECT 5.680 0.440 6.970 0.580 ;
            RECT 6.830 0.440 6.970 0.750 ;
            RECT 6.755 0.565 7.045 0.795 ;
            RECT 6.525 4.815 6.815 5.045 ;
            RECT 5.680 4.860 6.740 5.000 ;
            RECT 5.605 4.815 5.895 5.045 ;
            RECT 4.760 4.860 5.820 5.000 ;
            RECT 4.685 4.815 4.975 5.045 ;
            RECT 3.840 4.860 4.900 5.000 ;
            RECT 3.765 4.815 4.055 5.045 ;
            RECT 1.005 1.585 1.295 1.815 ;
            RECT 1.080 1.630 2.140 1.770 ;
            RECT 1.925 1.585 2.215 1.815 ;
            RECT 1.005 3.285 1.295 3.515 ;
            RECT 1.080 3.330 2.140 3.470 ;
            RECT 1.925 3.285 2.215 3.515 ;
            RECT 3.765 1.585 4.055 1.815 ;
            RECT 3.840 1.630 4.900 1.770 ;
            RECT 4.685 1.585 4.975 1.815 ;
            RECT 4.760 1.630 5.820 1.770 ;
            RECT 5.605 1.585 5.895 1.815 ;
            RECT 3.765 3.285 4.055 3.515 ;
            RECT 3.840 3.330 4.900 3.470 ;
            RECT 4.685 3.285 4.975 3.515 ;
            RECT 4.760 3.330 5.820 3.470 ;
            RECT 5.605 3.285 5.895 3.515 ;
            RECT 8.825 3.285 9.115 3.515 ;
            RECT 8.900 3.330 9.960 3.470 ;
            RECT 9.745 3.285 10.035 3.515 ;
    END
END osa_fa_mirror_1
END LIBRARY

