# Swelk standard cells: the abstract view (Swelk specification, §5 and §6.5).
# Written by scripts/lef/write.tcl from Magic's "lef write" of each cell's layout; do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE swelk_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 5.040 ;
END swelk_site

MACRO swinv_1
  CLASS CORE ;
  FOREIGN swinv_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2418 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 1.360 1.000 1.730 ;
        RECT 0.560 1.730 1.000 2.050 ;
        RECT 0.740 2.050 1.000 2.460 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 0.550 1.440 1.150 ;
        RECT 1.180 1.150 1.440 2.670 ;
        RECT 0.995 2.670 1.440 3.650 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 2.670 0.745 4.800 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
        RECT 0.485 0.240 0.745 1.150 ;
    END
  END VSS
END swinv_1

MACRO swinv_4
  CLASS CORE ;
  FOREIGN swinv_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.9672 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.360 2.605 1.520 ;
        RECT 1.550 1.520 1.810 1.730 ;
        RECT 1.520 1.730 1.840 2.050 ;
        RECT 1.550 2.050 1.810 2.300 ;
        RECT 0.815 2.300 2.605 2.460 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 0.550 1.330 1.150 ;
        RECT 2.090 0.550 2.350 1.150 ;
        RECT 1.070 2.670 1.330 2.990 ;
        RECT 2.090 2.670 2.350 3.650 ;
        RECT 1.040 2.990 1.360 3.310 ;
        RECT 1.070 3.310 1.330 3.650 ;
      LAYER Metal2 ;
        RECT 1.100 0.700 1.300 1.850 ;
        RECT 2.120 0.700 2.320 1.850 ;
        RECT 1.100 1.850 2.320 2.050 ;
        RECT 1.100 2.050 1.300 3.050 ;
        RECT 2.120 2.050 2.320 3.050 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.560 2.670 0.820 4.800 ;
        RECT 1.580 2.670 1.840 4.800 ;
        RECT 2.600 2.670 2.860 4.800 ;
        RECT 0.000 4.800 3.360 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
        RECT 0.560 0.240 0.820 1.150 ;
        RECT 1.580 0.240 1.840 1.150 ;
        RECT 2.600 0.240 2.860 1.150 ;
    END
  END VSS
END swinv_4

MACRO swbuf_4
  CLASS CORE ;
  FOREIGN swbuf_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 4.800 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3146 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.740 1.360 1.000 1.730 ;
        RECT 0.560 1.730 1.000 2.050 ;
        RECT 0.740 2.050 1.000 2.460 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.4136 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.450 0.550 2.710 1.150 ;
        RECT 3.470 0.550 3.730 1.150 ;
        RECT 2.450 2.670 2.710 3.650 ;
        RECT 3.470 2.670 3.730 2.990 ;
        RECT 3.440 2.990 3.760 3.310 ;
        RECT 3.470 3.310 3.730 3.650 ;
      LAYER Metal2 ;
        RECT 2.480 0.700 2.680 1.850 ;
        RECT 3.500 0.700 3.700 1.850 ;
        RECT 2.480 1.850 3.700 2.050 ;
        RECT 2.480 2.050 2.680 3.050 ;
        RECT 3.500 2.050 3.700 3.050 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.485 2.670 0.745 4.800 ;
        RECT 1.940 2.670 2.200 4.800 ;
        RECT 2.960 2.670 3.220 4.800 ;
        RECT 3.980 2.670 4.240 4.800 ;
        RECT 0.000 4.800 4.800 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 4.800 0.240 ;
        RECT 0.485 0.240 0.745 1.150 ;
        RECT 1.940 0.240 2.200 1.150 ;
        RECT 2.960 0.240 3.220 1.150 ;
        RECT 3.980 0.240 4.240 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.995 0.550 1.440 1.150 ;
      RECT 1.180 1.150 1.440 1.820 ;
      RECT 2.195 1.360 3.985 1.520 ;
      RECT 2.510 1.520 2.770 1.820 ;
      RECT 1.180 1.820 2.770 2.020 ;
      RECT 1.180 2.020 1.440 2.670 ;
      RECT 2.510 2.020 2.770 2.300 ;
      RECT 2.195 2.300 3.985 2.460 ;
      RECT 0.995 2.670 1.440 4.210 ;
  END
END swbuf_4

MACRO swtie
  CLASS CORE ;
  FOREIGN swtie 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.360 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3808 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.630 1.360 1.330 1.520 ;
        RECT 0.630 1.520 0.890 1.730 ;
        RECT 0.560 1.730 0.890 2.050 ;
        RECT 0.630 2.050 0.890 2.670 ;
        RECT 0.630 2.670 1.075 3.650 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1846 LAYER Metal1 ;
    ANTENNADIFFAREA 0.3536 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 0.550 2.095 0.710 ;
        RECT 1.325 0.710 1.770 0.920 ;
        RECT 1.325 0.920 2.350 1.080 ;
        RECT 1.325 1.080 1.770 1.150 ;
        RECT 1.510 1.150 1.770 1.730 ;
        RECT 1.510 1.730 1.840 2.050 ;
        RECT 1.510 2.050 1.770 2.300 ;
        RECT 1.070 2.300 1.770 2.460 ;
    END
  END LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.325 2.670 1.585 4.800 ;
        RECT 0.000 4.800 3.360 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 3.360 0.240 ;
        RECT 0.815 0.240 1.075 1.150 ;
        RECT 2.345 0.240 2.605 0.710 ;
    END
  END VSS
END swtie

MACRO swtspcn_1
  CLASS CORE ;
  FOREIGN swtspcn_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.600 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3055 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.765 0.830 1.025 1.120 ;
        RECT 0.815 1.120 0.975 2.300 ;
        RECT 4.275 1.360 4.580 1.520 ;
        RECT 5.295 1.360 5.555 1.730 ;
        RECT 4.420 1.520 4.580 1.770 ;
        RECT 5.295 1.730 5.680 1.770 ;
        RECT 4.420 1.770 5.680 1.930 ;
        RECT 4.420 1.930 4.580 2.300 ;
        RECT 5.295 1.930 5.680 1.940 ;
        RECT 5.360 1.940 5.680 2.050 ;
        RECT 0.765 2.300 1.025 2.460 ;
        RECT 4.370 2.300 4.630 2.460 ;
      LAYER Metal2 ;
        RECT 0.745 0.875 5.525 1.075 ;
        RECT 5.325 1.075 5.525 1.945 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.360 3.515 1.730 ;
        RECT 2.960 1.730 3.515 2.050 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.765 1.360 4.025 1.730 ;
        RECT 3.765 1.730 4.240 2.050 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 8.825 0.550 9.170 1.150 ;
        RECT 9.010 1.150 9.170 1.730 ;
        RECT 8.720 1.730 9.170 2.050 ;
        RECT 9.010 2.050 9.170 2.670 ;
        RECT 8.825 2.670 9.170 3.650 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.545 0.475 1.860 0.635 ;
        RECT 1.545 0.635 1.705 2.670 ;
        RECT 0.510 2.670 0.770 4.800 ;
        RECT 1.545 2.670 2.025 2.830 ;
        RECT 4.625 2.670 4.885 4.800 ;
        RECT 5.135 2.670 5.395 4.800 ;
        RECT 6.200 2.670 6.460 4.800 ;
        RECT 7.265 2.670 7.525 4.800 ;
        RECT 8.315 2.670 8.575 4.800 ;
        RECT 1.545 2.830 1.975 4.800 ;
        RECT 0.000 4.800 9.600 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 9.600 0.240 ;
        RECT 0.300 0.240 0.740 0.635 ;
        RECT 4.530 0.240 4.790 1.150 ;
        RECT 6.200 0.240 6.460 0.710 ;
        RECT 7.235 0.240 7.495 0.675 ;
        RECT 8.315 0.240 8.575 1.150 ;
        RECT 0.300 0.635 0.585 1.980 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.080 0.420 2.495 0.665 ;
      RECT 3.495 0.420 3.785 0.700 ;
      RECT 1.050 0.475 1.365 0.635 ;
      RECT 7.805 0.515 8.120 0.675 ;
      RECT 3.000 0.550 3.260 0.845 ;
      RECT 4.020 0.550 4.280 1.150 ;
      RECT 5.040 0.550 5.300 1.150 ;
      RECT 5.550 0.550 5.810 0.920 ;
      RECT 6.710 0.550 7.055 0.710 ;
      RECT 1.205 0.635 1.365 1.355 ;
      RECT 7.960 0.675 8.120 1.505 ;
      RECT 3.510 0.700 3.770 1.150 ;
      RECT 6.895 0.710 7.055 0.885 ;
      RECT 1.885 0.845 2.145 1.005 ;
      RECT 2.540 0.845 3.260 1.005 ;
      RECT 6.895 0.885 7.780 1.045 ;
      RECT 5.550 0.920 6.715 1.150 ;
      RECT 1.910 1.005 2.120 1.645 ;
      RECT 2.540 1.005 2.780 2.230 ;
      RECT 3.000 1.005 3.260 1.150 ;
      RECT 6.895 1.045 7.055 2.670 ;
      RECT 7.520 1.045 7.780 2.460 ;
      RECT 5.860 1.150 6.020 2.670 ;
      RECT 6.455 1.150 6.715 2.460 ;
      RECT 4.760 1.330 5.115 1.590 ;
      RECT 1.155 1.355 1.365 1.645 ;
      RECT 8.380 1.360 8.830 1.520 ;
      RECT 7.960 1.505 8.170 1.795 ;
      RECT 8.380 1.520 8.540 2.300 ;
      RECT 1.205 1.645 1.365 2.670 ;
      RECT 7.960 1.795 8.120 2.670 ;
      RECT 2.050 2.100 2.310 2.460 ;
      RECT 2.540 2.230 4.190 2.390 ;
      RECT 5.270 2.265 5.670 2.490 ;
      RECT 8.380 2.300 8.830 2.460 ;
      RECT 2.540 2.390 2.780 2.670 ;
      RECT 3.975 2.390 4.190 2.670 ;
      RECT 1.020 2.670 1.365 2.830 ;
      RECT 2.335 2.670 2.780 2.830 ;
      RECT 3.975 2.670 4.375 2.700 ;
      RECT 5.645 2.670 6.020 2.830 ;
      RECT 6.710 2.670 7.055 2.950 ;
      RECT 7.775 2.670 8.120 2.830 ;
      RECT 4.030 2.700 4.375 2.950 ;
      RECT 5.645 2.830 5.905 3.370 ;
    LAYER Metal2 ;
      RECT 2.150 0.460 3.790 0.660 ;
      RECT 4.815 1.295 5.015 2.280 ;
      RECT 1.110 1.400 2.165 1.600 ;
      RECT 6.435 1.550 8.215 1.750 ;
      RECT 2.080 2.165 2.280 3.050 ;
      RECT 3.930 2.280 5.670 2.650 ;
      RECT 2.080 3.050 5.925 3.250 ;
  END
END swtspcn_1

MACRO swtap
  CLASS CORE WELLTAP ;
  FOREIGN swtap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 2.610 0.610 4.800 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
        RECT 0.350 0.240 0.610 1.270 ;
    END
  END VSS
END swtap

MACRO swfill_1
  CLASS CORE SPACER ;
  FOREIGN swfill_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.480 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.480 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VSS
END swfill_1

MACRO swfill_2
  CLASS CORE SPACER ;
  FOREIGN swfill_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.960 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 0.960 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VSS
END swfill_2

MACRO swfill_4
  CLASS CORE SPACER ;
  FOREIGN swfill_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.800 1.920 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VSS
END swfill_4

END LIBRARY
