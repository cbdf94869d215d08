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
  SIZE 8.160 BY 5.040 ;
  SYMMETRY X Y ;
  SITE swelk_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.247 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 1.360 3.140 1.520 ;
        RECT 3.855 1.360 4.115 1.730 ;
        RECT 2.980 1.520 3.140 1.770 ;
        RECT 3.855 1.730 4.240 1.770 ;
        RECT 2.980 1.770 4.240 1.930 ;
        RECT 2.980 1.930 3.140 2.300 ;
        RECT 3.920 1.930 4.240 2.050 ;
        RECT 2.930 2.300 3.190 2.460 ;
    END
  END CLK
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.360 2.075 1.730 ;
        RECT 1.520 1.730 2.075 2.050 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.0962 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.325 1.360 2.585 1.730 ;
        RECT 2.325 1.730 2.800 2.050 ;
    END
  END B
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.385 0.550 7.730 1.150 ;
        RECT 7.570 1.150 7.730 1.730 ;
        RECT 7.280 1.730 7.730 2.050 ;
        RECT 7.570 2.050 7.730 2.670 ;
        RECT 7.385 2.670 7.730 3.650 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.350 0.475 0.740 0.635 ;
        RECT 0.350 0.635 0.585 4.800 ;
        RECT 3.185 2.670 3.445 4.800 ;
        RECT 3.695 2.670 3.955 4.800 ;
        RECT 4.760 2.670 5.020 4.800 ;
        RECT 5.825 2.670 6.085 4.800 ;
        RECT 6.875 2.670 7.135 4.800 ;
        RECT 0.000 4.800 8.160 5.280 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.240 8.160 0.240 ;
        RECT 3.090 0.240 3.350 1.150 ;
        RECT 4.760 0.240 5.020 0.710 ;
        RECT 5.795 0.240 6.055 0.675 ;
        RECT 6.875 0.240 7.135 1.150 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.960 0.420 1.375 0.665 ;
      RECT 2.055 0.420 2.345 0.700 ;
      RECT 6.365 0.515 6.680 0.675 ;
      RECT 1.560 0.550 1.820 0.845 ;
      RECT 2.580 0.550 2.840 1.150 ;
      RECT 3.600 0.550 3.860 1.150 ;
      RECT 4.110 0.550 4.370 0.920 ;
      RECT 5.270 0.550 5.615 0.710 ;
      RECT 6.520 0.675 6.680 1.505 ;
      RECT 2.070 0.700 2.330 1.150 ;
      RECT 5.455 0.710 5.615 0.885 ;
      RECT 0.765 0.845 1.820 1.005 ;
      RECT 5.455 0.885 6.340 1.045 ;
      RECT 4.110 0.920 5.275 1.150 ;
      RECT 1.100 1.005 1.340 2.230 ;
      RECT 1.560 1.005 1.820 1.150 ;
      RECT 5.455 1.045 5.615 2.670 ;
      RECT 6.080 1.045 6.340 2.460 ;
      RECT 4.420 1.150 4.580 2.670 ;
      RECT 5.015 1.150 5.275 2.460 ;
      RECT 3.320 1.330 3.675 1.590 ;
      RECT 6.940 1.360 7.390 1.520 ;
      RECT 6.520 1.505 6.730 1.795 ;
      RECT 6.940 1.520 7.100 2.300 ;
      RECT 6.520 1.795 6.680 2.670 ;
      RECT 1.100 2.230 2.750 2.390 ;
      RECT 3.830 2.265 4.230 2.490 ;
      RECT 6.940 2.300 7.390 2.460 ;
      RECT 2.535 2.390 2.750 2.670 ;
      RECT 2.535 2.670 2.935 2.700 ;
      RECT 4.205 2.670 4.580 2.830 ;
      RECT 5.270 2.670 5.615 2.950 ;
      RECT 6.335 2.670 6.680 2.830 ;
      RECT 2.590 2.700 2.935 2.950 ;
      RECT 4.205 2.830 4.465 3.370 ;
    LAYER Metal2 ;
      RECT 1.030 0.460 2.350 0.660 ;
      RECT 3.375 1.295 3.575 2.280 ;
      RECT 4.995 1.550 6.775 1.750 ;
      RECT 2.490 2.280 4.230 2.650 ;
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
