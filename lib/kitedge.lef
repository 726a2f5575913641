# Kitedge standard cells: LEF abstracts generated from the cell GDS by
# `python -m kitedge.views.lef`. Do not edit: regenerate.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO kitedge_DFF
  CLASS CORE ;
  FOREIGN kitedge_DFF ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.900 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.265 0.330 0.265 0.425 0.145 0.425 0.145 0.595 0.265 0.595 0.265 0.660 0.435 0.660 0.435 0.330 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.555 0.830 1.555 1.445 1.525 1.445 1.525 1.615 1.555 1.615 1.555 2.875 1.725 2.875 1.725 0.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.255 0.545 6.255 1.445 6.125 1.445 6.125 1.615 6.255 1.615 6.255 3.225 6.425 3.225 6.425 0.545 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 6.900 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 6.900 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 6.900 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 6.900 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.605 2.205 0.605 3.995 0.000 3.995 0.000 4.165 6.900 4.165 6.900 3.995 5.995 3.995 5.995 2.215 5.825 2.215 5.825 3.995 4.955 3.995 4.955 2.265 4.785 2.265 4.785 3.995 3.085 3.995 3.085 2.265 2.915 2.265 2.915 3.995 0.775 3.995 0.775 2.205 ;
        RECT 0.945 3.045 1.115 3.375 ;
        RECT 1.770 3.045 1.940 3.375 ;
        RECT 2.250 3.045 2.420 3.375 ;
        RECT 3.645 3.045 3.815 3.375 ;
        RECT 4.125 3.045 4.295 3.375 ;
        RECT 0.175 0.830 0.345 3.295 ;
        RECT 1.035 0.410 1.205 2.875 ;
        POLYGON 3.430 0.830 3.430 1.815 2.530 1.815 2.530 1.985 3.430 1.985 3.430 2.875 3.600 2.875 3.600 0.830 ;
        POLYGON 5.305 0.830 5.305 1.815 4.405 1.815 4.405 1.985 5.305 1.985 5.305 2.875 5.475 2.875 5.475 0.830 ;
        POLYGON 2.010 0.830 2.010 2.595 2.180 2.595 2.180 1.565 3.090 1.565 3.090 1.645 3.260 1.645 3.260 1.315 3.090 1.315 3.090 1.395 2.180 1.395 2.180 0.830 ;
        POLYGON 3.885 0.830 3.885 2.595 4.055 2.595 4.055 1.565 4.965 1.565 4.965 1.645 5.135 1.645 5.135 1.315 4.965 1.315 4.965 1.395 4.055 1.395 4.055 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.915 0.085 2.915 1.160 3.085 1.160 3.085 0.085 4.785 0.085 4.785 1.160 4.955 1.160 4.955 0.085 5.825 0.085 5.825 1.215 5.995 1.215 5.995 0.085 6.900 0.085 6.900 -0.085 ;
        RECT 2.250 0.330 2.420 0.660 ;
        RECT 3.645 0.330 3.815 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.095 0.115 3.325 0.175 3.325 0.175 3.605 3.815 3.605 3.815 3.325 3.875 3.325 3.875 3.095 3.585 3.095 3.585 3.325 3.645 3.325 3.645 3.465 2.420 3.465 2.420 3.325 2.480 3.325 2.480 3.095 2.190 3.095 2.190 3.325 2.250 3.325 2.250 3.465 1.115 3.465 1.115 3.325 1.175 3.325 1.175 3.095 0.885 3.095 0.885 3.325 0.945 3.325 0.945 3.465 0.345 3.465 0.345 3.325 0.405 3.325 0.405 3.095 ;
        POLYGON 0.975 0.380 0.975 0.610 1.770 0.610 1.770 3.095 1.710 3.095 1.710 3.325 2.000 3.325 2.000 3.095 1.940 3.095 1.940 0.610 4.125 0.610 4.125 3.095 4.065 3.095 4.065 3.325 4.355 3.325 4.355 3.095 4.295 3.095 4.295 0.610 4.355 0.610 4.355 0.380 ;
  END
END kitedge_DFF

MACRO kitedge_FILL1
  CLASS CORE SPACER ;
  FOREIGN kitedge_FILL1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.460 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.460 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.460 4.165 ;
        RECT 0.000 -0.085 0.460 0.085 ;
  END
END kitedge_FILL1

MACRO kitedge_FILL2
  CLASS CORE SPACER ;
  FOREIGN kitedge_FILL2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.000 -0.085 0.920 0.085 ;
  END
END kitedge_FILL2

MACRO kitedge_FILL4
  CLASS CORE SPACER ;
  FOREIGN kitedge_FILL4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.840 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.840 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.840 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.840 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.840 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        RECT 0.000 3.995 1.840 4.165 ;
        RECT 0.000 -0.085 1.840 0.085 ;
  END
END kitedge_FILL4

MACRO kitedge_INV_X1
  CLASS CORE ;
  FOREIGN kitedge_INV_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.390 1.705 0.390 1.785 0.145 1.785 0.145 1.955 0.390 1.955 0.390 2.035 0.560 2.035 0.560 1.705 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.820 0.265 0.820 3.810 0.990 3.810 0.990 1.615 1.235 1.615 1.235 1.445 0.990 1.445 0.990 0.265 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.390 2.800 0.390 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 0.560 3.995 0.560 2.800 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.390 0.085 0.390 0.935 0.560 0.935 0.560 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_INV_X1

MACRO kitedge_INV_X2
  CLASS CORE ;
  FOREIGN kitedge_INV_X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.235 1.705 0.235 1.785 0.145 1.785 0.145 1.955 0.235 1.955 0.235 2.035 0.405 2.035 0.405 1.705 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 0.265 0.775 3.810 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.175 2.800 0.175 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 1.205 3.995 1.205 2.800 1.035 2.800 1.035 3.995 0.345 3.995 0.345 2.800 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.935 0.345 0.935 0.345 0.085 1.035 0.085 1.035 0.935 1.205 0.935 1.205 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_INV_X2

MACRO kitedge_INV_X4
  CLASS CORE ;
  FOREIGN kitedge_INV_X4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.235 1.705 0.235 1.785 0.145 1.785 0.145 1.955 0.235 1.955 0.235 2.035 0.405 2.035 0.405 1.705 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.300 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.300 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.635 0.265 0.635 3.810 0.805 3.810 0.805 1.615 1.495 1.615 1.495 3.810 1.665 3.810 1.665 0.265 1.495 0.265 1.495 1.445 0.805 1.445 0.805 0.265 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.205 2.800 0.205 3.995 0.000 3.995 0.000 4.165 2.300 4.165 2.300 3.995 2.095 3.995 2.095 2.800 1.925 2.800 1.925 3.995 1.235 3.995 1.235 2.800 1.065 2.800 1.065 3.995 0.375 3.995 0.375 2.800 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.205 0.085 0.205 0.935 0.375 0.935 0.375 0.085 1.065 0.085 1.065 0.935 1.235 0.935 1.235 0.085 1.925 0.085 1.925 0.935 2.095 0.935 2.095 0.085 2.300 0.085 2.300 -0.085 ;
  END
END kitedge_INV_X4

MACRO kitedge_LATCHN
  CLASS CORE ;
  FOREIGN kitedge_LATCHN ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.555 0.830 1.555 1.445 1.525 1.445 1.525 1.615 1.555 1.615 1.555 2.875 1.725 2.875 1.725 0.830 ;
    END
  END D
  PIN GN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.265 0.330 0.265 0.425 0.145 0.425 0.145 0.595 0.265 0.595 0.265 0.660 0.435 0.660 0.435 0.330 ;
    END
  END GN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.380 0.545 4.380 1.445 4.285 1.445 4.285 1.615 4.380 1.615 4.380 3.225 4.550 3.225 4.550 0.545 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.060 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.605 2.205 0.605 3.995 0.000 3.995 0.000 4.165 5.060 4.165 5.060 3.995 4.120 3.995 4.120 2.215 3.950 2.215 3.950 3.995 3.085 3.995 3.085 2.265 2.915 2.265 2.915 3.995 0.775 3.995 0.775 2.205 ;
        RECT 0.945 3.045 1.115 3.375 ;
        RECT 1.770 3.045 1.940 3.375 ;
        RECT 2.250 3.045 2.420 3.375 ;
        RECT 0.175 0.830 0.345 3.295 ;
        RECT 1.035 0.410 1.205 2.875 ;
        POLYGON 3.430 0.830 3.430 1.815 2.530 1.815 2.530 1.985 3.430 1.985 3.430 2.875 3.600 2.875 3.600 1.985 4.040 1.985 4.040 2.065 4.210 2.065 4.210 1.735 4.040 1.735 4.040 1.815 3.600 1.815 3.600 0.830 ;
        POLYGON 2.010 0.830 2.010 2.595 2.180 2.595 2.180 1.565 3.090 1.565 3.090 1.645 3.260 1.645 3.260 1.315 3.090 1.315 3.090 1.395 2.180 1.395 2.180 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.915 0.085 2.915 1.160 3.085 1.160 3.085 0.085 3.950 0.085 3.950 1.215 4.120 1.215 4.120 0.085 5.060 0.085 5.060 -0.085 ;
        RECT 2.250 0.330 2.420 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.095 0.115 3.325 0.175 3.325 0.175 3.605 2.420 3.605 2.420 3.325 2.480 3.325 2.480 3.095 2.190 3.095 2.190 3.325 2.250 3.325 2.250 3.465 1.115 3.465 1.115 3.325 1.175 3.325 1.175 3.095 0.885 3.095 0.885 3.325 0.945 3.325 0.945 3.465 0.345 3.465 0.345 3.325 0.405 3.325 0.405 3.095 ;
        POLYGON 0.975 0.380 0.975 0.610 1.770 0.610 1.770 3.095 1.710 3.095 1.710 3.325 2.000 3.325 2.000 3.095 1.940 3.095 1.940 0.610 2.480 0.610 2.480 0.380 ;
  END
END kitedge_LATCHN

MACRO kitedge_LATCHP
  CLASS CORE ;
  FOREIGN kitedge_LATCHP ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.555 0.830 1.555 1.445 1.525 1.445 1.525 1.615 1.555 1.615 1.555 2.875 1.725 2.875 1.725 0.830 ;
    END
  END D
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.265 0.330 0.265 0.425 0.145 0.425 0.145 0.595 0.265 0.595 0.265 0.660 0.435 0.660 0.435 0.330 ;
    END
  END G
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 4.380 0.545 4.380 1.445 4.285 1.445 4.285 1.615 4.380 1.615 4.380 3.225 4.550 3.225 4.550 0.545 ;
    END
  END Q
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.060 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.060 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.605 2.205 0.605 3.995 0.000 3.995 0.000 4.165 5.060 4.165 5.060 3.995 4.120 3.995 4.120 2.215 3.950 2.215 3.950 3.995 3.085 3.995 3.085 2.265 2.915 2.265 2.915 3.995 0.775 3.995 0.775 2.205 ;
        RECT 0.945 3.045 1.115 3.375 ;
        RECT 1.770 3.045 1.940 3.375 ;
        RECT 2.250 3.045 2.420 3.375 ;
        RECT 0.175 0.830 0.345 3.295 ;
        RECT 1.035 0.410 1.205 2.875 ;
        POLYGON 3.430 0.830 3.430 1.815 2.530 1.815 2.530 1.985 3.430 1.985 3.430 2.875 3.600 2.875 3.600 1.985 4.040 1.985 4.040 2.065 4.210 2.065 4.210 1.735 4.040 1.735 4.040 1.815 3.600 1.815 3.600 0.830 ;
        POLYGON 2.010 0.830 2.010 2.595 2.180 2.595 2.180 1.565 3.090 1.565 3.090 1.645 3.260 1.645 3.260 1.315 3.090 1.315 3.090 1.395 2.180 1.395 2.180 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.915 0.085 2.915 1.160 3.085 1.160 3.085 0.085 3.950 0.085 3.950 1.215 4.120 1.215 4.120 0.085 5.060 0.085 5.060 -0.085 ;
        RECT 1.770 0.330 1.940 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.095 0.115 3.325 0.175 3.325 0.175 3.605 1.940 3.605 1.940 3.325 2.000 3.325 2.000 3.095 1.710 3.095 1.710 3.325 1.770 3.325 1.770 3.465 1.115 3.465 1.115 3.325 1.175 3.325 1.175 3.095 0.885 3.095 0.885 3.325 0.945 3.325 0.945 3.465 0.345 3.465 0.345 3.325 0.405 3.325 0.405 3.095 ;
        POLYGON 0.975 0.380 0.975 0.610 2.250 0.610 2.250 3.095 2.190 3.095 2.190 3.325 2.480 3.325 2.480 3.095 2.420 3.095 2.420 0.610 2.480 0.610 2.480 0.380 ;
  END
END kitedge_LATCHP

MACRO kitedge_NAND2
  CLASS CORE ;
  FOREIGN kitedge_NAND2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.975 2.045 0.975 2.375 1.145 2.375 1.145 2.295 1.235 2.295 1.235 2.125 1.145 2.125 1.145 2.045 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.235 1.705 0.235 1.785 0.145 1.785 0.145 1.955 0.235 1.955 0.235 2.035 0.405 2.035 0.405 1.705 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.035 0.265 1.035 1.445 0.605 1.445 0.605 3.810 0.775 3.810 0.775 1.615 1.205 1.615 1.205 0.265 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.175 2.800 0.175 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 1.205 3.995 1.205 2.800 1.035 2.800 1.035 3.995 0.345 3.995 0.345 2.800 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.935 0.345 0.935 0.345 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_NAND2

MACRO kitedge_NOR2
  CLASS CORE ;
  FOREIGN kitedge_NOR2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.975 1.365 0.975 1.695 1.145 1.695 1.145 1.615 1.235 1.615 1.235 1.445 1.145 1.445 1.145 1.365 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.235 1.705 0.235 1.785 0.145 1.785 0.145 1.955 0.235 1.955 0.235 2.035 0.405 2.035 0.405 1.705 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.605 0.265 0.605 2.295 1.035 2.295 1.035 3.810 1.205 3.810 1.205 2.125 0.775 2.125 0.775 0.265 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.175 2.800 0.175 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 0.345 3.995 0.345 2.800 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.175 0.085 0.175 0.935 0.345 0.935 0.345 0.085 1.035 0.085 1.035 0.935 1.205 0.935 1.205 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_NOR2

MACRO kitedge_TAP
  CLASS CORE WELLTAP ;
  FOREIGN kitedge_TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.920 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 0.920 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.920 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.290 3.535 0.290 3.995 0.000 3.995 0.000 4.165 0.920 4.165 0.920 3.995 0.630 3.995 0.630 3.535 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.290 0.085 0.290 0.545 0.630 0.545 0.630 0.085 0.920 0.085 0.920 -0.085 ;
  END
END kitedge_TAP

MACRO kitedge_TIEHI
  CLASS CORE TIEHIGH ;
  FOREIGN kitedge_TIEHI ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.820 2.465 0.820 3.820 0.990 3.820 0.990 2.635 1.235 2.635 1.235 2.465 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.390 3.150 0.390 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 0.560 3.995 0.560 3.150 ;
        POLYGON 0.820 0.320 0.820 1.445 0.560 1.445 0.560 1.365 0.390 1.365 0.390 1.695 0.560 1.695 0.560 1.615 0.990 1.615 0.990 0.320 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.390 0.085 0.390 0.650 0.560 0.650 0.560 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_TIEHI

MACRO kitedge_TIELO
  CLASS CORE TIELOW ;
  FOREIGN kitedge_TIELO ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.820 0.320 0.820 1.615 1.235 1.615 1.235 1.445 0.990 1.445 0.990 0.320 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.380 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 1.380 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.390 3.150 0.390 3.995 0.000 3.995 0.000 4.165 1.380 4.165 1.380 3.995 0.560 3.995 0.560 3.150 ;
        POLYGON 0.390 2.385 0.390 2.715 0.560 2.715 0.560 2.635 0.820 2.635 0.820 3.820 0.990 3.820 0.990 2.465 0.560 2.465 0.560 2.385 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.390 0.085 0.390 0.650 0.560 0.650 0.560 0.085 1.380 0.085 1.380 -0.085 ;
  END
END kitedge_TIELO

END LIBRARY
