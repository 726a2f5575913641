# Kitedge standard cells: LEF abstracts generated from the cell GDS by
# `python -m kitedge.views.lef`. Do not edit: regenerate.
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;

MACRO kitedge_BUF_X2
  CLASS CORE ;
  FOREIGN kitedge_BUF_X2 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.480 0.265 1.480 1.615 1.910 1.615 1.910 2.125 1.480 2.125 1.480 3.810 1.650 3.810 1.650 2.295 2.080 2.295 2.080 1.445 1.650 1.445 1.650 0.265 ;
    END
  END X
  OBS
      LAYER li1 ;
        POLYGON 1.910 2.800 1.910 3.995 1.175 3.995 1.175 3.150 1.005 3.150 1.005 3.995 0.000 3.995 0.000 4.165 2.300 4.165 2.300 3.995 2.080 3.995 2.080 2.800 ;
        POLYGON 0.575 0.320 0.575 3.820 0.745 3.820 0.745 1.955 1.515 1.955 1.515 1.785 0.745 1.785 0.745 0.320 ;
        POLYGON 0.000 -0.085 0.000 0.085 1.005 0.085 1.005 0.650 1.175 0.650 1.175 0.085 1.910 0.085 1.910 0.935 2.080 0.935 2.080 0.085 2.300 0.085 2.300 -0.085 ;
  END
END kitedge_BUF_X2

MACRO kitedge_DCGEN
  CLASS CORE ;
  FOREIGN kitedge_DCGEN ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 2.475 1.705 2.475 1.785 1.015 1.785 1.015 1.955 1.985 1.955 1.985 2.295 2.155 2.295 2.155 1.955 2.475 1.955 2.475 2.035 2.645 2.035 2.645 1.705 ;
    END
  END CLK
  PIN DC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.095 0.265 1.095 1.445 0.665 1.445 0.665 3.810 0.835 3.810 0.835 2.295 1.525 2.295 1.525 3.810 1.695 3.810 1.695 2.125 0.835 2.125 0.835 1.615 1.265 1.615 1.265 0.265 ;
    END
  END DC
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 5.520 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.520 4.320 ;
    END
  END VPWR
  OBS
      LAYER li1 ;
        POLYGON 0.235 2.800 0.235 3.995 0.000 3.995 0.000 4.165 5.520 4.165 5.520 3.995 4.450 3.995 4.450 3.150 4.280 3.150 4.280 3.995 2.645 3.995 2.645 3.150 2.475 3.150 2.475 3.995 2.125 3.995 2.125 2.800 1.955 2.800 1.955 3.995 1.265 3.995 1.265 2.800 1.095 2.800 1.095 3.995 0.405 3.995 0.405 2.800 ;
        POLYGON 2.905 0.320 2.905 3.820 3.075 3.820 3.075 2.035 3.280 2.035 3.280 1.705 3.075 1.705 3.075 0.320 ;
        POLYGON 3.450 0.320 3.450 3.820 3.620 3.820 3.620 1.955 4.695 1.955 4.695 2.035 4.865 2.035 4.865 1.705 4.695 1.705 4.695 1.785 3.620 1.785 3.620 0.320 ;
        RECT 5.110 0.320 5.280 3.820 ;
        RECT 0.235 1.365 0.405 1.695 ;
        RECT 1.660 1.445 1.990 1.615 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.235 0.085 0.235 0.935 0.405 0.935 0.405 0.085 1.955 0.085 1.955 0.935 2.125 0.935 2.125 0.085 2.475 0.085 2.475 0.650 2.645 0.650 2.645 0.085 4.280 0.085 4.280 0.650 4.450 0.650 4.450 0.085 5.520 0.085 5.520 -0.085 ;
      LAYER met1 ;
        RECT 0.175 1.415 5.340 1.645 ;
  END
END kitedge_DCGEN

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
        POLYGON 1.555 0.830 1.555 1.785 1.375 1.785 1.375 1.955 1.555 1.955 1.555 2.945 1.725 2.945 1.725 0.830 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.375 0.545 6.375 3.295 6.545 3.295 6.545 1.955 6.755 1.955 6.755 1.785 6.545 1.785 6.545 0.545 ;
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
        POLYGON 0.605 2.275 0.605 3.995 0.000 3.995 0.000 4.165 6.900 4.165 6.900 3.995 6.115 3.995 6.115 2.285 5.945 2.285 5.945 3.995 5.075 3.995 5.075 2.335 4.905 2.335 4.905 3.995 3.145 3.995 3.145 2.335 2.975 2.335 2.975 3.995 0.775 3.995 0.775 2.275 ;
        RECT 0.945 3.115 1.115 3.445 ;
        RECT 1.770 3.115 1.940 3.445 ;
        RECT 2.250 3.115 2.420 3.445 ;
        RECT 3.705 3.115 3.875 3.445 ;
        RECT 4.185 3.115 4.355 3.445 ;
        RECT 0.175 0.830 0.345 3.365 ;
        RECT 1.035 0.410 1.205 2.945 ;
        POLYGON 3.490 0.830 3.490 1.885 2.590 1.885 2.590 2.055 3.490 2.055 3.490 2.945 3.660 2.945 3.660 0.830 ;
        POLYGON 5.425 0.830 5.425 1.885 4.525 1.885 4.525 2.055 5.425 2.055 5.425 2.945 5.595 2.945 5.595 0.830 ;
        POLYGON 2.010 0.830 2.010 2.665 2.180 2.665 2.180 1.635 3.150 1.635 3.150 1.715 3.320 1.715 3.320 1.385 3.150 1.385 3.150 1.465 2.180 1.465 2.180 0.830 ;
        POLYGON 3.945 0.830 3.945 2.665 4.115 2.665 4.115 1.635 5.085 1.635 5.085 1.715 5.255 1.715 5.255 1.385 5.085 1.385 5.085 1.465 4.115 1.465 4.115 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.975 0.085 2.975 1.160 3.145 1.160 3.145 0.085 4.905 0.085 4.905 1.160 5.075 1.160 5.075 0.085 5.945 0.085 5.945 1.215 6.115 1.215 6.115 0.085 6.900 0.085 6.900 -0.085 ;
        RECT 2.250 0.330 2.420 0.660 ;
        RECT 3.705 0.330 3.875 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.165 0.115 3.395 0.175 3.395 0.175 3.675 3.875 3.675 3.875 3.395 3.935 3.395 3.935 3.165 3.645 3.165 3.645 3.395 3.705 3.395 3.705 3.535 2.420 3.535 2.420 3.395 2.480 3.395 2.480 3.165 2.190 3.165 2.190 3.395 2.250 3.395 2.250 3.535 1.115 3.535 1.115 3.395 1.175 3.395 1.175 3.165 0.885 3.165 0.885 3.395 0.945 3.395 0.945 3.535 0.345 3.535 0.345 3.395 0.405 3.395 0.405 3.165 ;
        POLYGON 0.975 0.380 0.975 0.610 1.770 0.610 1.770 3.165 1.710 3.165 1.710 3.395 2.000 3.395 2.000 3.165 1.940 3.165 1.940 0.610 4.185 0.610 4.185 3.165 4.125 3.165 4.125 3.395 4.415 3.395 4.415 3.165 4.355 3.165 4.355 0.610 4.415 0.610 4.415 0.380 ;
  END
END kitedge_DFF

MACRO kitedge_DLYBUF
  CLASS CORE ;
  FOREIGN kitedge_DLYBUF ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.235 1.365 0.235 1.445 0.145 1.445 0.145 1.615 0.235 1.615 0.235 1.695 0.405 1.695 0.405 1.365 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.140 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.140 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 3.775 0.265 3.775 3.810 3.945 3.810 3.945 1.955 3.995 1.955 3.995 1.785 3.945 1.785 3.945 0.265 ;
    END
  END X
  OBS
      LAYER li1 ;
        POLYGON 3.345 2.800 3.345 3.995 2.165 3.995 2.165 3.150 1.995 3.150 1.995 3.995 0.360 3.995 0.360 3.150 0.190 3.150 0.190 3.995 0.000 3.995 0.000 4.165 4.140 4.165 4.140 3.995 3.515 3.995 3.515 2.800 ;
        POLYGON 0.620 0.320 0.620 3.820 0.790 3.820 0.790 2.375 0.995 2.375 0.995 2.045 0.790 2.045 0.790 0.320 ;
        POLYGON 1.165 0.320 1.165 3.820 1.335 3.820 1.335 1.955 2.410 1.955 2.410 2.035 2.580 2.035 2.580 1.705 2.410 1.705 2.410 1.785 1.335 1.785 1.335 0.320 ;
        POLYGON 2.825 0.320 2.825 3.820 2.995 3.820 2.995 1.955 3.345 1.955 3.345 2.035 3.515 2.035 3.515 1.705 3.345 1.705 3.345 1.785 2.995 1.785 2.995 0.320 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.190 0.085 0.190 0.650 0.360 0.650 0.360 0.085 1.995 0.085 1.995 0.650 2.165 0.650 2.165 0.085 3.345 0.085 3.345 0.935 3.515 0.935 3.515 0.085 4.140 0.085 4.140 -0.085 ;
  END
END kitedge_DLYBUF

MACRO kitedge_ERRSYNC
  CLASS CORE ;
  FOREIGN kitedge_ERRSYNC ;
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
  PIN ERR_IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.555 0.830 1.555 1.785 1.375 1.785 1.375 1.955 1.555 1.955 1.555 2.945 1.725 2.945 1.725 0.830 ;
    END
  END ERR_IN
  PIN ERR_OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 6.375 0.545 6.375 3.295 6.545 3.295 6.545 1.955 6.755 1.955 6.755 1.785 6.545 1.785 6.545 0.545 ;
    END
  END ERR_OUT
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
        POLYGON 0.605 2.275 0.605 3.995 0.000 3.995 0.000 4.165 6.900 4.165 6.900 3.995 6.115 3.995 6.115 2.285 5.945 2.285 5.945 3.995 5.075 3.995 5.075 2.335 4.905 2.335 4.905 3.995 3.145 3.995 3.145 2.335 2.975 2.335 2.975 3.995 0.775 3.995 0.775 2.275 ;
        RECT 0.945 3.115 1.115 3.445 ;
        RECT 1.770 3.115 1.940 3.445 ;
        RECT 2.250 3.115 2.420 3.445 ;
        RECT 3.705 3.115 3.875 3.445 ;
        RECT 4.185 3.115 4.355 3.445 ;
        RECT 0.175 0.830 0.345 3.365 ;
        RECT 1.035 0.410 1.205 2.945 ;
        POLYGON 3.490 0.830 3.490 1.885 2.590 1.885 2.590 2.055 3.490 2.055 3.490 2.945 3.660 2.945 3.660 0.830 ;
        POLYGON 5.425 0.830 5.425 1.885 4.525 1.885 4.525 2.055 5.425 2.055 5.425 2.945 5.595 2.945 5.595 0.830 ;
        POLYGON 2.010 0.830 2.010 2.665 2.180 2.665 2.180 1.635 3.150 1.635 3.150 1.715 3.320 1.715 3.320 1.385 3.150 1.385 3.150 1.465 2.180 1.465 2.180 0.830 ;
        POLYGON 3.945 0.830 3.945 2.665 4.115 2.665 4.115 1.635 5.085 1.635 5.085 1.715 5.255 1.715 5.255 1.385 5.085 1.385 5.085 1.465 4.115 1.465 4.115 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.975 0.085 2.975 1.160 3.145 1.160 3.145 0.085 4.905 0.085 4.905 1.160 5.075 1.160 5.075 0.085 5.945 0.085 5.945 1.215 6.115 1.215 6.115 0.085 6.900 0.085 6.900 -0.085 ;
        RECT 2.250 0.330 2.420 0.660 ;
        RECT 3.705 0.330 3.875 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.165 0.115 3.395 0.175 3.395 0.175 3.675 3.875 3.675 3.875 3.395 3.935 3.395 3.935 3.165 3.645 3.165 3.645 3.395 3.705 3.395 3.705 3.535 2.420 3.535 2.420 3.395 2.480 3.395 2.480 3.165 2.190 3.165 2.190 3.395 2.250 3.395 2.250 3.535 1.115 3.535 1.115 3.395 1.175 3.395 1.175 3.165 0.885 3.165 0.885 3.395 0.945 3.395 0.945 3.535 0.345 3.535 0.345 3.395 0.405 3.395 0.405 3.165 ;
        POLYGON 0.975 0.380 0.975 0.610 1.770 0.610 1.770 3.165 1.710 3.165 1.710 3.395 2.000 3.395 2.000 3.165 1.940 3.165 1.940 0.610 4.185 0.610 4.185 3.165 4.125 3.165 4.125 3.395 4.415 3.395 4.415 3.165 4.355 3.165 4.355 0.610 4.415 0.610 4.415 0.380 ;
  END
END kitedge_ERRSYNC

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
        POLYGON 1.555 0.830 1.555 1.785 1.375 1.785 1.375 1.955 1.555 1.955 1.555 2.945 1.725 2.945 1.725 0.830 ;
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
        POLYGON 4.440 0.545 4.440 3.295 4.610 3.295 4.610 1.955 4.915 1.955 4.915 1.785 4.610 1.785 4.610 0.545 ;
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
        POLYGON 0.605 2.275 0.605 3.995 0.000 3.995 0.000 4.165 5.060 4.165 5.060 3.995 4.180 3.995 4.180 2.285 4.010 2.285 4.010 3.995 3.145 3.995 3.145 2.335 2.975 2.335 2.975 3.995 0.775 3.995 0.775 2.275 ;
        RECT 0.945 3.115 1.115 3.445 ;
        RECT 1.770 3.115 1.940 3.445 ;
        RECT 2.250 3.115 2.420 3.445 ;
        RECT 0.175 0.830 0.345 3.365 ;
        RECT 1.035 0.410 1.205 2.945 ;
        POLYGON 3.490 0.830 3.490 1.885 2.590 1.885 2.590 2.055 3.490 2.055 3.490 2.945 3.660 2.945 3.660 1.635 4.100 1.635 4.100 1.715 4.270 1.715 4.270 1.385 4.100 1.385 4.100 1.465 3.660 1.465 3.660 0.830 ;
        POLYGON 2.010 0.830 2.010 2.665 2.180 2.665 2.180 1.635 3.150 1.635 3.150 1.715 3.320 1.715 3.320 1.385 3.150 1.385 3.150 1.465 2.180 1.465 2.180 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.975 0.085 2.975 1.160 3.145 1.160 3.145 0.085 4.010 0.085 4.010 1.215 4.180 1.215 4.180 0.085 5.060 0.085 5.060 -0.085 ;
        RECT 2.250 0.330 2.420 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.165 0.115 3.395 0.175 3.395 0.175 3.675 2.420 3.675 2.420 3.395 2.480 3.395 2.480 3.165 2.190 3.165 2.190 3.395 2.250 3.395 2.250 3.535 1.115 3.535 1.115 3.395 1.175 3.395 1.175 3.165 0.885 3.165 0.885 3.395 0.945 3.395 0.945 3.535 0.345 3.535 0.345 3.395 0.405 3.395 0.405 3.165 ;
        POLYGON 0.975 0.380 0.975 0.610 1.770 0.610 1.770 3.165 1.710 3.165 1.710 3.395 2.000 3.395 2.000 3.165 1.940 3.165 1.940 0.610 2.480 0.610 2.480 0.380 ;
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
        POLYGON 1.555 0.830 1.555 1.785 1.525 1.785 1.525 1.955 1.555 1.955 1.555 2.945 1.725 2.945 1.725 0.830 ;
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
        POLYGON 4.440 0.545 4.440 3.295 4.610 3.295 4.610 1.955 4.915 1.955 4.915 1.785 4.610 1.785 4.610 0.545 ;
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
        POLYGON 0.605 2.275 0.605 3.995 0.000 3.995 0.000 4.165 5.060 4.165 5.060 3.995 4.180 3.995 4.180 2.285 4.010 2.285 4.010 3.995 3.145 3.995 3.145 2.335 2.975 2.335 2.975 3.995 0.775 3.995 0.775 2.275 ;
        RECT 0.945 3.115 1.115 3.445 ;
        RECT 1.770 3.115 1.940 3.445 ;
        RECT 2.250 3.115 2.420 3.445 ;
        RECT 0.175 0.830 0.345 3.365 ;
        RECT 1.035 0.410 1.205 2.945 ;
        POLYGON 3.490 0.830 3.490 1.885 2.590 1.885 2.590 2.055 3.490 2.055 3.490 2.945 3.660 2.945 3.660 1.635 4.100 1.635 4.100 1.715 4.270 1.715 4.270 1.385 4.100 1.385 4.100 1.465 3.660 1.465 3.660 0.830 ;
        POLYGON 2.010 0.830 2.010 2.665 2.180 2.665 2.180 1.635 3.150 1.635 3.150 1.715 3.320 1.715 3.320 1.385 3.150 1.385 3.150 1.465 2.180 1.465 2.180 0.830 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.605 0.085 0.605 1.160 0.775 1.160 0.775 0.085 2.975 0.085 2.975 1.160 3.145 1.160 3.145 0.085 4.010 0.085 4.010 1.215 4.180 1.215 4.180 0.085 5.060 0.085 5.060 -0.085 ;
        RECT 1.770 0.330 1.940 0.660 ;
      LAYER met1 ;
        POLYGON 0.115 3.165 0.115 3.395 0.175 3.395 0.175 3.675 1.940 3.675 1.940 3.395 2.000 3.395 2.000 3.165 1.710 3.165 1.710 3.395 1.770 3.395 1.770 3.535 1.115 3.535 1.115 3.395 1.175 3.395 1.175 3.165 0.885 3.165 0.885 3.395 0.945 3.395 0.945 3.535 0.345 3.535 0.345 3.395 0.405 3.395 0.405 3.165 ;
        POLYGON 0.975 0.380 0.975 0.610 2.250 0.610 2.250 3.165 2.190 3.165 2.190 3.395 2.480 3.395 2.480 3.165 2.420 3.165 2.420 0.610 2.480 0.610 2.480 0.380 ;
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

MACRO kitedge_OR4
  CLASS CORE ;
  FOREIGN kitedge_OR4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.985 2.125 2.425 2.295 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 1.445 1.995 1.615 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.235 2.125 1.695 2.295 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.805 1.445 1.235 1.615 ;
    END
  END D
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.760 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 2.760 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.195 0.265 0.195 0.765 0.145 0.765 0.145 0.935 0.365 0.935 0.365 0.265 ;
      LAYER met1 ;
        RECT 0.165 0.380 0.395 3.110 ;
    END
  END X
  OBS
      LAYER li1 ;
        POLYGON 0.625 2.800 0.625 3.995 0.000 3.995 0.000 4.165 2.760 4.165 2.760 3.995 0.795 3.995 0.795 2.800 ;
        RECT 0.195 2.800 0.365 3.810 ;
        RECT 2.390 2.800 2.560 3.810 ;
        POLYGON 1.100 0.320 1.100 1.105 0.325 1.105 0.325 1.285 0.655 1.285 0.655 1.275 2.560 1.275 2.560 1.105 2.130 1.105 2.130 0.320 1.960 0.320 1.960 1.105 1.270 1.105 1.270 0.320 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.625 0.085 0.625 0.650 0.795 0.650 0.795 0.085 1.530 0.085 1.530 0.650 1.700 0.650 1.700 0.085 2.390 0.085 2.390 0.650 2.560 0.650 2.560 0.085 2.760 0.085 2.760 -0.085 ;
      LAYER met1 ;
        RECT 2.360 1.045 2.590 3.110 ;
  END
END kitedge_OR4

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

MACRO kitedge_XOR2
  CLASS CORE ;
  FOREIGN kitedge_XOR2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.220 BY 4.080 ;
  SYMMETRY X Y ;
  SITE kitedge_12t_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 1.230 2.135 1.230 2.305 2.445 2.305 2.445 2.635 2.615 2.635 2.615 2.305 2.950 2.305 2.950 2.135 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        POLYGON 0.605 1.785 0.605 1.795 0.540 1.795 0.540 1.965 2.470 1.965 2.470 1.795 0.775 1.795 0.775 1.785 ;
    END
  END B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.220 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.220 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 3.220 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 3.220 4.320 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.525 0.265 1.695 0.935 ;
      LAYER met1 ;
        RECT 1.495 0.380 1.725 3.110 ;
    END
  END Y
  OBS
      LAYER li1 ;
        POLYGON 0.620 3.150 0.620 3.995 0.000 3.995 0.000 4.165 3.220 4.165 3.220 3.995 2.555 3.995 2.555 3.150 2.385 3.150 2.385 3.995 0.790 3.995 0.790 3.150 ;
        POLYGON 0.190 0.320 0.190 3.820 0.360 3.820 0.360 2.505 0.830 2.505 0.830 2.585 1.000 2.585 1.000 2.255 0.830 2.255 0.830 2.335 0.360 2.335 0.360 1.285 2.470 1.285 2.470 1.115 0.360 1.115 0.360 0.320 ;
        RECT 2.860 3.150 3.030 3.820 ;
        RECT 1.525 2.800 1.695 3.810 ;
        POLYGON 2.860 0.320 2.860 1.455 1.660 1.455 1.660 1.625 3.030 1.625 3.030 0.320 ;
        POLYGON 0.000 -0.085 0.000 0.085 0.620 0.085 0.620 0.650 0.790 0.650 0.790 0.085 2.385 0.085 2.385 0.650 2.555 0.650 2.555 0.085 3.220 0.085 3.220 -0.085 ;
      LAYER met1 ;
        RECT 2.830 0.380 3.060 3.460 ;
  END
END kitedge_XOR2

END LIBRARY
