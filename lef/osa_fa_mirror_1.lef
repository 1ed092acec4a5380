VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO osa_fa_mirror_1
    CLASS CORE ;
    FOREIGN osa_fa_mirror_1 ;
    ORIGIN 0.000 0.000 ;
    SIZE 10.580 BY 5.440 ;
    SYMMETRY X Y ;
    SITE osa_dbl ;
    PIN A
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 5.205 1.105 5.835 1.275 ;
        END
    END A
    PIN B
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 4.285 4.165 4.915 4.335 ;
        END
    END B
    PIN CIN
        DIRECTION INPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 1.065 4.165 1.695 4.335 ;
        END
    END CIN
    PIN VGND
        DIRECTION INOUT ;
        USE GROUND ;
        PORT
            LAYER met1 ;
                RECT 0.000 -0.240 10.580 0.240 ;
                RECT 0.000 5.200 10.580 5.680 ;
            LAYER li1 ;
                RECT 0.000 -0.085 10.580 0.085 ;
                RECT 0.000 5.355 10.580 5.525 ;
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
                RECT 0.000 2.480 10.580 2.960 ;
            LAYER li1 ;
                RECT 1.525 2.635 1.695 2.805 ;
                RECT 2.445 2.635 2.615 2.805 ;
                RECT 5.205 2.635 5.375 2.805 ;
                RECT 7.045 2.635 7.215 2.805 ;
                RECT 7.965 2.635 8.135 2.805 ;
                RECT 8.885 2.635 9.055 2.805 ;
        END
    END VPWR
    PIN COUT
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 8.425 1.445 8.595 1.955 ;
        END
    END COUT
    PIN S
        DIRECTION OUTPUT ;
        USE SIGNAL ;
        PORT
            LAYER li1 ;
                RECT 9.345 3.485 9.515 3.995 ;
        END
    END S
    OBS
        LAYER li1 ;
            RECT 0.605 0.330 0.775 0.660 ;
            RECT 1.065 0.330 1.235 0.660 ;
            RECT 1.525 0.085 1.695 0.660 ;
            RECT 1.985 0.330 2.155 0.660 ;
            RECT 2.445 0.085 2.615 0.660 ;
            RECT 2.905 0.330 3.075 0.660 ;
            RECT 3.365 0.330 3.535 0.660 ;
            RECT 4.285 0.330 4.455 0.660 ;
            RECT 4.745 0.330 4.915 0.660 ;
            RECT 5.205 0.085 5.375 0.660 ;
            RECT 5.665 0.330 5.835 0.660 ;
            RECT 6.125 0.330 6.295 0.660 ;
            RECT 6.585 0.330 6.755 0.660 ;
            RECT 7.045 0.085 7.215 0.660 ;
            RECT 7.505 0.330 7.675 0.660 ;
            RECT 7.965 0.085 8.135 0.660 ;
            RECT 8.425 0.330 8.595 0.660 ;
            RECT 0.605 1.470 0.775 2.140 ;
            RECT 1.065 1.470 1.235 2.140 ;
            RECT 1.525 1.470 1.695 2.635 ;
            RECT 1.985 1.470 2.155 2.140 ;
            RECT 2.445 1.470 2.615 2.635 ;
            RECT 2.905 1.470 3.075 2.140 ;
            RECT 3.365 1.470 3.535 2.140 ;
            RECT 4.285 1.470 4.455 2.140 ;
            RECT 4.745 1.470 4.915 2.140 ;
            RECT 5.205 1.470 5.375 2.635 ;
            RECT 5.665 1.470 5.835 2.140 ;
            RECT 6.125 1.470 6.295 2.140 ;
            RECT 6.585 1.470 6.755 2.140 ;
            RECT 7.045 1.470 7.215 2.635 ;
            RECT 7.505 1.470 7.675 2.140 ;
            RECT 7.965 1.470 8.135 2.635 ;
            RECT 8.425 1.955 8.595 2.140 ;
            RECT 1.065 3.300 1.235 3.970 ;
            RECT 2.445 2.805 2.615 3.970 ;
            RECT 2.905 3.300 3.075 3.970 ;
            RECT 3.365 3.300 3.535 3.970 ;
            RECT 4.285 3.300 4.455 3.970 ;
            RECT 4.745 3.300 4.915 3.970 ;
            RECT 5.205 2.805 5.375 3.970 ;
            RECT 5.665 3.300 5.835 3.970 ;
            RECT 6.125 3.300 6.295 3.970 ;
            RECT 6.585 3.300 6.755 3.970 ;
            RECT 7.045 2.805 7.215 3.970 ;
            RECT 7.505 3.300 7.675 3.970 ;
            RECT 7.965 2.805 8.135 3.970 ;
            RECT 8.425 3.300 8.595 3.970 ;
            RECT 8.885 2.805 9.055 3.970 ;
            RECT 9.345 3.300 9.515 3.485 ;
            RECT 1.065 4.780 1.235 5.110 ;
            RECT 2.445 4.780 2.615 5.355 ;
            RECT 2.905 4.780 3.075 5.110 ;
            RECT 3.365 4.780 3.535 5.110 ;
            RECT 4.285 4.780 4.455 5.110 ;
            RECT 4.745 4.780 4.915 5.110 ;
            RECT 5.205 4.780 5.375 5.355 ;
            RECT 5.665 4.780 5.835 5.110 ;
            RECT 6.125 4.780 6.295 5.110 ;
            RECT 6.585 4.780 6.755 5.110 ;
            RECT 7.045 4.780 7.215 5.355 ;
            RECT 7.505 4.780 7.675 5.110 ;
            RECT 7.965 4.780 8.135 5.355 ;
            RECT 8.425 4.780 8.595 5.110 ;
            RECT 8.885 4.780 9.055 5.355 ;
            RECT 9.345 4.780 9.515 5.110 ;
            RECT 0.755 1.105 1.085 1.275 ;
            RECT 1.675 1.105 2.005 1.275 ;
            RECT 2.135 4.165 2.465 4.335 ;
            RECT 2.595 1.105 2.925 1.275 ;
            RECT 3.055 4.165 3.385 4.335 ;
            RECT 4.895 1.105 5.205 1.275 ;
            RECT 5.795 4.165 6.585 4.335 ;
            RECT 6.755 4.165 7.545 4.335 ;
            RECT 7.655 1.105 7.985 1.275 ;
            RECT 8.095 4.165 8.885 4.335 ;
            RECT 9.055 4.165 9.385 4.335 ;
            RECT 1.755 1.105 2.845 1.275 ;
            RECT 2.445 0.935 2.615 1.275 ;
            RECT 4.745 1.105 5.145 1.275 ;
            RECT 7.735 0.935 7.905 1.275 ;
            RECT 2.215 4.165 3.305 4.335 ;
            RECT 3.135 4.165 3.535 4.335 ;
            RECT 4.915 4.165 5.375 4.335 ;
            RECT 6.815 4.165 6.985 4.335 ;
            RECT 1.695 4.165 1.925 4.335 ;
            RECT 1.755 3.825 1.925 4.335 ;
            RECT 1.755 3.825 2.155 3.995 ;
            RECT 5.665 4.165 5.835 4.505 ;
            RECT 5.665 4.165 6.065 4.335 ;
            RECT 8.425 0.425 8.595 1.445 ;
            RECT 8.425 1.955 8.595 3.485 ;
            RECT 8.425 3.825 8.595 3.995 ;
            RECT 8.425 4.505 8.595 5.015 ;
            RECT 3.365 0.255 4.455 0.425 ;
            RECT 3.365 0.425 3.535 1.615 ;
            RECT 3.365 1.445 3.535 1.615 ;
            RECT 4.285 1.445 4.455 1.615 ;
            RECT 3.365 1.955 3.535 3.485 ;
            RECT 3.365 3.485 4.455 3.655 ;
            RECT 6.125 1.955 6.295 2.125 ;
            RECT 6.125 1.955 6.295 3.485 ;
            RECT 0.835 1.105 1.005 1.275 ;
            RECT 6.125 3.655 6.295 3.825 ;
            RECT 7.965 4.165 8.365 4.335 ;
            RECT 6.125 4.505 6.295 5.015 ;
            RECT 6.125 0.425 6.295 1.615 ;
            RECT 3.825 3.825 4.455 3.995 ;
            RECT 3.825 3.825 3.995 5.015 ;
            RECT 3.825 4.845 4.455 5.015 ;
            RECT 3.365 4.845 3.995 5.015 ;
            RECT 9.515 3.825 9.745 3.995 ;
            RECT 9.575 3.825 9.745 4.845 ;
            RECT 9.345 4.675 9.745 4.845 ;
            RECT 9.345 4.675 9.515 5.015 ;
            RECT 0.605 0.425 0.775 0.935 ;
            RECT 0.375 0.765 0.775 0.935 ;
            RECT 0.375 0.765 0.545 1.615 ;
            RECT 0.375 1.445 0.775 1.615 ;
            RECT 0.605 1.955 0.775 3.315 ;
            RECT 0.605 3.145 1.235 3.315 ;
            RECT 1.065 3.145 1.235 3.485 ;
            RECT 0.605 3.825 1.235 3.995 ;
            RECT 0.605 3.825 0.775 4.675 ;
            RECT 0.605 4.505 1.235 4.675 ;
            RECT 1.065 4.505 1.235 5.015 ;
            RECT 1.065 3.485 1.235 3.655 ;
            RECT 9.115 4.165 9.285 4.505 ;
            RECT 1.065 0.425 1.235 0.595 ;
            RECT 1.985 0.425 2.155 0.595 ;
            RECT 2.905 0.425 3.075 0.595 ;
            RECT 4.745 0.425 4.915 0.595 ;
            RECT 3.825 0.595 3.995 3.315 ;
            RECT 2.905 4.845 3.075 5.015 ;
            RECT 4.745 4.845 4.915 5.015 ;
            RECT 5.665 0.425 5.835 0.595 ;
            RECT 6.585 0.425 6.755 0.595 ;
            RECT 7.505 0.425 7.675 0.595 ;
            RECT 9.805 0.425 9.975 3.655 ;
            RECT 9.805 3.485 10.205 3.655 ;
            RECT 10.035 3.485 10.205 5.015 ;
            RECT 7.505 4.845 7.675 5.015 ;
            RECT 6.585 4.845 6.755 5.015 ;
            RECT 5.665 4.845 5.835 5.015 ;
            RECT 2.905 1.955 3.075 3.485 ;
            RECT 2.905 1.785 3.075 1.955 ;
            RECT 4.745 1.785 4.915 1.955 ;
            RECT 4.745 1.955 4.915 3.485 ;
            RECT 5.665 1.955 5.835 3.485 ;
            RECT 5.665 1.615 5.835 1.785 ;
            RECT 6.585 1.615 6.755 1.785 ;
            RECT 7.505 1.615 7.675 1.785 ;
            RECT 6.585 1.955 6.755 3.485 ;
            RECT 7.505 1.955 7.675 3.485 ;
            RECT 1.065 1.615 1.235 1.785 ;
            RECT 1.985 1.615 2.155 1.785 ;
            RECT 0.490 0.625 0.660 0.800 ;
        LAYER met1 ;
            RECT 2.385 0.905 2.675 1.135 ;
            RECT 2.460 0.950 4.900 1.090 ;
            RECT 4.760 0.950 4.900 1.260 ;
            RECT 4.685 1.075 4.975 1.305 ;
            RECT 4.760 0.780 4.900 1.090 ;
            RECT 4.760 0.780 7.890 0.920 ;
            RECT 7.750 0.780 7.890 1.090 ;
            RECT 7.675 0.905 7.965 1.135 ;
            RECT 3.305 4.135 3.595 4.365 ;
            RECT 3.380 4.010 3.520 4.320 ;
            RECT 3.380 4.010 3.980 4.150 ;
            RECT 3.840 3.840 3.980 4.150 ;
            RECT 3.840 3.840 5.360 3.980 ;
            RECT 5.220 3.840 5.360 4.320 ;
            RECT 5.145 4.135 5.435 4.365 ;
            RECT 5.220 4.010 6.970 4.150 ;
            RECT 6.830 4.010 6.970 4.320 ;
            RECT 6.755 4.135 7.045 4.365 ;
            RECT 1.925 3.795 2.215 4.025 ;
            RECT 2.000 3.840 2.600 3.980 ;
            RECT 2.460 3.840 2.600 4.320 ;
            RECT 2.460 4.180 3.060 4.320 ;
            RECT 2.920 4.180 3.060 4.660 ;
            RECT 2.920 4.520 5.820 4.660 ;
            RECT 5.680 4.350 5.820 4.660 ;
            RECT 5.605 4.305 5.895 4.535 ;
            RECT 8.365 3.795 8.655 4.025 ;
            RECT 8.440 3.840 8.580 4.660 ;
            RECT 8.365 4.475 8.655 4.705 ;
            RECT 3.305 1.415 3.595 1.645 ;
            RECT 3.380 1.460 4.440 1.600 ;
            RECT 4.225 1.415 4.515 1.645 ;
            RECT 4.300 1.460 5.360 1.600 ;
            RECT 5.220 1.460 5.360 2.110 ;
            RECT 5.220 1.970 6.280 2.110 ;
            RECT 6.065 1.925 6.355 2.155 ;
            RECT 2.460 1.460 3.520 1.600 ;
            RECT 2.460 1.290 2.600 1.600 ;
            RECT 0.850 1.290 2.600 1.430 ;
            RECT 0.850 1.120 0.990 1.430 ;
            RECT 0.775 1.075 1.065 1.305 ;
            RECT 6.065 3.625 6.355 3.855 ;
            RECT 6.140 3.670 8.120 3.810 ;
            RECT 7.980 3.670 8.120 4.320 ;
            RECT 7.905 4.135 8.195 4.365 ;
            RECT 7.290 4.180 8.120 4.320 ;
            RECT 7.290 4.180 7.430 4.660 ;
            RECT 6.140 4.520 7.430 4.660 ;
            RECT 6.065 4.475 6.355 4.705 ;
            RECT 1.005 3.455 1.295 3.685 ;
            RECT 1.080 3.500 5.360 3.640 ;
            RECT 5.220 3.160 5.360 3.640 ;
            RECT 5.220 3.160 9.040 3.300 ;
            RECT 8.900 3.160 9.040 4.320 ;
            RECT 8.900 4.180 9.270 4.320 ;
            RECT 9.130 4.180 9.270 4.490 ;
            RECT 9.055 4.305 9.345 4.535 ;
            RECT 1.005 0.395 1.295 0.625 ;
            RECT 1.080 0.440 2.140 0.580 ;
            RECT 1.925 0.395 2.215 0.625 ;
            RECT 2.845 0.395 3.135 0.625 ;
            RECT 2.920 0.440 4.900 0.580 ;
            RECT 4.685 0.395 4.975 0.625 ;
            RECT 3.840 0.440 3.980 0.750 ;
            RECT 3.765 0.565 4.055 0.795 ;
            RECT 3.765 3.115 4.055 3.345 ;
            RECT 0.620 3.160 3.980 3.300 ;
            RECT 0.620 3.160 0.760 4.660 ;
            RECT 0.620 4.520 2.600 4.660 ;
            RECT 2.460 4.520 2.600 5.000 ;
            RECT 2.460 4.860 3.060 5.000 ;
            RECT 2.845 4.815 3.135 5.045 ;
            RECT 2.920 4.860 4.900 5.000 ;
            RECT 4.685 4.815 4.975 5.045 ;
            RECT 5.605 0.395 5.895 0.625 ;
            RECT 5.680 0.440 6.740 0.580 ;
            RECT 6.525 0.395 6.815 0.625 ;
            RECT 6.600 0.440 7.660 0.580 ;
            RECT 7.445 0.395 7.735 0.625 ;
            RECT 7.520 0.440 9.960 0.580 ;
            RECT 9.745 0.395 10.035 0.625 ;
            RECT 9.975 4.815 10.265 5.045 ;
            RECT 7.520 4.860 10.190 5.000 ;
            RECT 7.445 4.815 7.735 5.045 ;
            RECT 6.600 4.860 7.660 5.000 ;
            RECT 6.525 4.815 6.815 5.045 ;
            RECT 5.680 4.860 6.740 5.000 ;
            RECT 5.605 4.815 5.895 5.045 ;
            RECT 2.845 1.755 3.135 1.985 ;
            RECT 2.920 1.800 4.900 1.940 ;
            RECT 4.685 1.755 4.975 1.985 ;
            RECT 5.605 1.585 5.895 1.815 ;
            RECT 5.680 1.630 6.740 1.770 ;
            RECT 6.525 1.585 6.815 1.815 ;
            RECT 6.600 1.630 7.660 1.770 ;
            RECT 7.445 1.585 7.735 1.815 ;
            RECT 1.005 1.585 1.295 1.815 ;
            RECT 1.080 1.630 2.140 1.770 ;
            RECT 1.925 1.585 2.215 1.815 ;
    END
END osa_fa_mirror_1
END LIBRARY

