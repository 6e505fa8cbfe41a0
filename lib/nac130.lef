VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
UNITS
  DATABASE MICRONS 1000 ;
END UNITS

SITE nac130_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 4.080 ;
END nac130_site
MACRO nac130_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN nac130_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 0.920 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 0.920 3.700 ;
    END
  END RFP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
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
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 3.995 0.920 4.165 ;
        RECT 0.375 0.000 0.545 0.445 ;
        RECT 0.375 3.590 0.545 4.080 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
  END
END nac130_tap_1

MACRO nac130_fill_1
  CLASS CORE SPACER ;
  FOREIGN nac130_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 0.460 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 0.460 3.700 ;
    END
  END RFP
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
        RECT 0.000 -0.085 0.460 0.085 ;
        RECT 0.000 3.995 0.460 4.165 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
  END
END nac130_fill_1

MACRO nac130_fill_2
  CLASS CORE SPACER ;
  FOREIGN nac130_fill_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 0.920 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 0.920 3.700 ;
    END
  END RFP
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
        RECT 0.000 -0.085 0.920 0.085 ;
        RECT 0.000 3.995 0.920 4.165 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
  END
END nac130_fill_2

MACRO nac130_inv_1
  CLASS CORE ;
  FOREIGN nac130_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.745 0.855 1.955 ;
        RECT 0.525 1.745 0.855 1.915 ;
        RECT 0.525 1.745 0.855 1.955 ;
    END
  END A
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 1.380 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 1.380 3.700 ;
    END
  END RFP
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
        RECT 0.835 0.780 1.005 1.450 ;
        RECT 0.835 0.780 1.235 1.450 ;
        RECT 0.835 2.435 1.005 3.105 ;
        RECT 0.835 2.435 1.235 3.105 ;
      LAYER met1 ;
        RECT 1.035 0.970 1.265 2.915 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 1.380 0.085 ;
        RECT 0.000 3.995 1.380 4.165 ;
        RECT 0.375 0.000 0.545 1.450 ;
        RECT 0.375 2.435 0.545 4.080 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.125 1.235 1.295 ;
        RECT 1.065 2.590 1.235 2.760 ;
        RECT 1.065 3.995 1.235 4.165 ;
  END
END nac130_inv_1

MACRO nac130_buf_1
  CLASS CORE ;
  FOREIGN nac130_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.745 0.855 1.955 ;
        RECT 0.525 1.745 0.855 1.915 ;
        RECT 0.525 1.745 0.855 1.955 ;
    END
  END A
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 2.760 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 2.760 3.700 ;
    END
  END RFP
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
        RECT 1.985 0.780 2.155 1.450 ;
        RECT 1.985 0.780 2.385 1.450 ;
        RECT 1.985 2.435 2.155 3.105 ;
        RECT 1.985 2.435 2.385 3.105 ;
      LAYER met1 ;
        RECT 2.185 0.970 2.415 2.915 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 3.995 2.760 4.165 ;
        RECT 0.375 0.000 0.545 1.450 ;
        RECT 0.375 2.435 0.545 4.080 ;
        RECT 0.835 0.780 1.005 1.450 ;
        RECT 0.835 0.780 1.235 1.450 ;
        RECT 0.835 2.435 1.005 3.105 ;
        RECT 0.835 2.435 1.235 3.105 ;
        RECT 1.065 1.745 2.005 1.955 ;
        RECT 1.525 0.000 1.695 1.450 ;
        RECT 1.525 2.435 1.695 4.080 ;
        RECT 1.675 1.745 2.005 1.915 ;
        RECT 1.675 1.745 2.005 1.955 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.125 1.235 1.295 ;
        RECT 1.065 1.765 1.235 1.935 ;
        RECT 1.065 2.590 1.235 2.760 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.215 1.125 2.385 1.295 ;
        RECT 2.215 2.590 2.385 2.760 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 3.995 2.615 4.165 ;
      LAYER met1 ;
        RECT 1.035 0.970 1.265 2.915 ;
  END
END nac130_buf_1

MACRO nac130_tiehi_1
  CLASS CORE ;
  FOREIGN nac130_tiehi_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.745 0.855 1.915 ;
        RECT 0.525 1.745 0.855 1.955 ;
        RECT 1.755 2.805 2.155 3.205 ;
        RECT 1.755 2.875 1.925 3.205 ;
      LAYER met1 ;
        RECT 0.545 2.245 2.215 2.475 ;
        RECT 0.575 1.685 0.805 2.505 ;
        RECT 1.955 2.215 2.185 3.185 ;
    END
  END HI
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 2.300 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 2.300 3.700 ;
    END
  END RFP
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
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 0.375 0.000 0.545 1.165 ;
        RECT 0.835 0.765 1.235 1.165 ;
        RECT 0.835 0.835 1.005 1.165 ;
        RECT 1.065 1.745 1.775 1.955 ;
        RECT 1.295 2.875 1.465 4.080 ;
        RECT 1.445 1.745 1.775 1.915 ;
        RECT 1.445 1.745 1.775 1.955 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.745 0.775 1.915 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 0.925 1.235 1.095 ;
        RECT 1.065 1.745 1.235 1.915 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 2.910 2.155 3.080 ;
        RECT 1.985 3.995 2.155 4.165 ;
      LAYER met1 ;
        RECT 1.035 0.855 1.265 1.975 ;
  END
END nac130_tiehi_1

MACRO nac130_tielo_1
  CLASS CORE ;
  FOREIGN nac130_tielo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.745 0.855 1.915 ;
        RECT 0.525 1.745 0.855 1.955 ;
        RECT 1.755 0.765 2.155 1.165 ;
        RECT 1.755 0.835 1.925 1.165 ;
      LAYER met1 ;
        RECT 0.545 1.245 2.215 1.475 ;
        RECT 0.575 1.215 0.805 1.975 ;
        RECT 1.955 0.855 2.185 1.505 ;
    END
  END LO
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 2.300 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 2.300 3.700 ;
    END
  END RFP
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
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.300 0.085 ;
        RECT 0.000 3.995 2.300 4.165 ;
        RECT 0.375 2.875 0.545 4.080 ;
        RECT 0.835 2.805 1.235 3.205 ;
        RECT 0.835 2.875 1.005 3.205 ;
        RECT 1.065 1.745 1.775 1.955 ;
        RECT 1.295 0.000 1.465 1.165 ;
        RECT 1.445 1.745 1.775 1.915 ;
        RECT 1.445 1.745 1.775 1.955 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 1.745 0.775 1.915 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 1.765 1.235 1.935 ;
        RECT 1.065 2.910 1.235 3.080 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 0.925 2.155 1.095 ;
        RECT 1.985 3.995 2.155 4.165 ;
      LAYER met1 ;
        RECT 1.035 1.685 1.265 3.185 ;
  END
END nac130_tielo_1

MACRO nac130_mcml_buf_1
  CLASS CORE ;
  FOREIGN nac130_mcml_buf_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 1.745 0.855 1.915 ;
        RECT 0.525 1.745 0.855 1.955 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.745 1.745 4.075 1.915 ;
        RECT 3.745 1.745 4.075 1.955 ;
    END
  END A_N
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 4.600 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 4.600 3.700 ;
    END
  END RFP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 4.600 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 4.600 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.055 0.765 4.455 1.165 ;
        RECT 4.055 0.835 4.225 1.165 ;
        RECT 4.055 2.520 4.225 3.190 ;
        RECT 4.055 2.520 4.455 3.190 ;
      LAYER met1 ;
        RECT 4.255 0.855 4.485 3.000 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 0.765 0.545 1.165 ;
        RECT 0.145 2.520 0.545 3.190 ;
        RECT 0.375 0.835 0.545 1.165 ;
        RECT 0.375 2.520 0.545 3.190 ;
      LAYER met1 ;
        RECT 0.115 0.855 0.345 3.000 ;
    END
  END Z_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 4.600 0.085 ;
        RECT 0.000 3.995 4.600 4.165 ;
        RECT 0.835 0.835 1.005 1.165 ;
        RECT 1.215 3.485 1.545 3.655 ;
        RECT 1.445 0.425 1.775 0.595 ;
        RECT 2.215 0.000 2.385 1.165 ;
        RECT 2.215 2.520 2.385 4.080 ;
        RECT 2.825 0.425 3.155 0.595 ;
        RECT 3.055 3.485 3.385 3.655 ;
        RECT 3.595 0.835 3.765 1.165 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 0.925 0.315 1.095 ;
        RECT 0.145 2.675 0.315 2.845 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 0.835 0.915 1.005 1.085 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.295 3.485 1.465 3.655 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 0.425 1.695 0.595 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 0.425 3.075 0.595 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.135 3.485 3.305 3.655 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.595 0.915 3.765 1.085 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 3.995 3.995 4.165 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 0.925 4.455 1.095 ;
        RECT 4.285 2.675 4.455 2.845 ;
        RECT 4.285 3.995 4.455 4.165 ;
      LAYER met1 ;
        RECT 0.775 0.885 3.825 1.115 ;
        RECT 1.220 3.440 1.540 3.700 ;
        RECT 1.450 0.380 1.770 0.640 ;
        RECT 2.830 0.380 3.150 0.640 ;
        RECT 3.060 3.440 3.380 3.700 ;
      LAYER via ;
        RECT 1.305 3.495 1.455 3.645 ;
        RECT 1.535 0.435 1.685 0.585 ;
        RECT 2.915 0.435 3.065 0.585 ;
        RECT 3.145 3.495 3.295 3.645 ;
  END
END nac130_mcml_buf_1

MACRO nac130_mcml_mux2_1
  CLASS CORE ;
  FOREIGN nac130_mcml_mux2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN A0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.230 1.745 8.560 1.915 ;
        RECT 8.230 1.745 8.560 1.955 ;
        RECT 8.230 1.745 8.595 1.955 ;
    END
  END A0
  PIN A0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.885 1.745 9.250 1.955 ;
        RECT 8.920 1.745 9.250 1.915 ;
        RECT 8.920 1.745 9.250 1.955 ;
    END
  END A0_N
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.125 1.745 6.490 1.955 ;
        RECT 6.160 1.745 6.490 1.915 ;
        RECT 6.160 1.745 6.490 1.955 ;
    END
  END A1
  PIN A1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.850 1.745 7.180 1.915 ;
        RECT 6.850 1.745 7.180 1.955 ;
        RECT 6.850 1.745 7.215 1.955 ;
    END
  END A1_N
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 10.120 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 10.120 3.700 ;
    END
  END RFP
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.090 1.745 4.420 1.915 ;
        RECT 4.090 1.745 4.420 1.955 ;
        RECT 4.090 1.745 4.455 1.955 ;
    END
  END S
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.745 5.110 1.955 ;
        RECT 4.780 1.745 5.110 1.915 ;
        RECT 4.780 1.745 5.110 1.955 ;
    END
  END S_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 10.120 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 10.120 4.320 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.275 0.780 7.445 1.450 ;
        RECT 7.275 1.115 7.445 1.435 ;
        RECT 9.345 0.780 9.515 1.450 ;
        RECT 9.345 1.115 9.515 1.435 ;
        RECT 9.575 2.520 9.745 3.190 ;
        RECT 9.575 2.520 9.975 3.190 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.665 2.520 6.065 3.190 ;
        RECT 5.895 0.780 6.065 1.450 ;
        RECT 5.895 0.865 6.065 1.115 ;
        RECT 5.895 2.520 6.065 3.190 ;
        RECT 7.965 0.780 8.135 1.450 ;
        RECT 7.965 0.865 8.135 1.115 ;
    END
  END Z_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 3.995 10.120 4.165 ;
        RECT 0.375 0.000 0.545 1.165 ;
        RECT 0.985 0.425 1.315 0.595 ;
        RECT 1.755 0.835 1.925 1.165 ;
        RECT 1.755 0.865 1.925 1.035 ;
        RECT 2.365 0.425 2.695 0.595 ;
        RECT 3.135 0.000 3.305 1.165 ;
        RECT 3.825 0.780 3.995 1.450 ;
        RECT 3.825 1.115 3.995 1.435 ;
        RECT 4.515 0.780 4.685 1.450 ;
        RECT 4.515 0.865 4.685 1.115 ;
        RECT 5.205 0.465 5.375 1.115 ;
        RECT 5.205 0.780 5.375 1.450 ;
        RECT 6.585 0.780 6.755 1.450 ;
        RECT 6.585 1.115 6.755 1.435 ;
        RECT 6.735 3.485 7.065 3.655 ;
        RECT 7.735 2.520 7.905 4.080 ;
        RECT 8.575 3.485 8.905 3.655 ;
        RECT 8.655 0.465 8.825 1.115 ;
        RECT 8.655 0.780 8.825 1.450 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 0.425 1.235 0.595 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.755 0.865 1.925 1.035 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 0.425 2.615 0.595 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 1.265 3.995 1.435 ;
        RECT 3.825 3.995 3.995 4.165 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 3.995 4.455 4.165 ;
        RECT 4.515 0.865 4.685 1.035 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 3.995 4.915 4.165 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 0.465 5.375 0.635 ;
        RECT 5.205 3.995 5.375 4.165 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 3.995 5.835 4.165 ;
        RECT 5.895 0.865 6.065 1.035 ;
        RECT 5.895 2.555 6.065 2.725 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 3.995 6.295 4.165 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 1.265 6.755 1.435 ;
        RECT 6.585 3.995 6.755 4.165 ;
        RECT 6.815 3.485 6.985 3.655 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 3.995 7.215 4.165 ;
        RECT 7.275 1.265 7.445 1.435 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 3.995 7.675 4.165 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 0.865 8.135 1.035 ;
        RECT 7.965 3.995 8.135 4.165 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 3.995 8.595 4.165 ;
        RECT 8.655 0.465 8.825 0.635 ;
        RECT 8.655 3.485 8.825 3.655 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 8.885 3.995 9.055 4.165 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.345 1.265 9.515 1.435 ;
        RECT 9.345 3.995 9.515 4.165 ;
        RECT 9.575 2.955 9.745 3.125 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 9.805 3.995 9.975 4.165 ;
      LAYER met1 ;
        RECT 0.990 0.380 1.310 0.640 ;
        RECT 1.695 0.835 4.745 1.065 ;
        RECT 2.370 0.380 2.690 0.640 ;
        RECT 3.765 1.235 6.815 1.465 ;
        RECT 5.145 0.435 8.885 0.665 ;
        RECT 5.605 2.525 8.195 2.755 ;
        RECT 5.820 0.820 6.140 1.080 ;
        RECT 5.820 2.510 6.140 2.770 ;
        RECT 6.740 3.440 7.060 3.700 ;
        RECT 7.200 1.220 7.520 1.480 ;
        RECT 7.200 2.910 7.520 3.170 ;
        RECT 7.215 2.925 10.035 3.155 ;
        RECT 7.890 0.820 8.210 1.080 ;
        RECT 7.890 2.510 8.210 2.770 ;
        RECT 8.580 3.440 8.900 3.700 ;
        RECT 9.270 1.220 9.590 1.480 ;
        RECT 9.270 2.910 9.590 3.170 ;
      LAYER via ;
        RECT 1.075 0.435 1.225 0.585 ;
        RECT 2.455 0.435 2.605 0.585 ;
        RECT 5.905 0.875 6.055 1.025 ;
        RECT 5.905 2.565 6.055 2.715 ;
        RECT 6.825 3.495 6.975 3.645 ;
        RECT 7.285 1.275 7.435 1.425 ;
        RECT 7.285 2.965 7.435 3.115 ;
        RECT 7.975 0.875 8.125 1.025 ;
        RECT 7.975 2.565 8.125 2.715 ;
        RECT 8.665 3.495 8.815 3.645 ;
        RECT 9.355 1.275 9.505 1.425 ;
        RECT 9.355 2.965 9.505 3.115 ;
      LAYER met2 ;
        RECT 5.820 0.820 6.140 1.080 ;
        RECT 5.820 2.510 6.140 2.770 ;
        RECT 5.850 0.790 6.110 2.800 ;
        RECT 7.200 1.220 7.520 1.480 ;
        RECT 7.200 2.910 7.520 3.170 ;
        RECT 7.230 1.190 7.490 3.200 ;
        RECT 7.890 0.820 8.210 1.080 ;
        RECT 7.890 2.510 8.210 2.770 ;
        RECT 7.920 0.790 8.180 2.800 ;
        RECT 9.270 1.220 9.590 1.480 ;
        RECT 9.270 2.910 9.590 3.170 ;
        RECT 9.300 1.190 9.560 3.200 ;
  END
END nac130_mcml_mux2_1

MACRO nac130_mcml_xor2_1
  CLASS CORE ;
  FOREIGN nac130_mcml_xor2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 10.120 BY 4.080 ;
  SYMMETRY X Y ;
  SITE nac130_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.605 1.745 0.970 1.955 ;
        RECT 0.640 1.745 0.970 1.915 ;
        RECT 0.640 1.745 0.970 1.955 ;
        RECT 0.720 1.830 0.890 2.335 ;
        RECT 3.400 1.745 3.730 1.915 ;
        RECT 3.400 1.745 3.730 1.955 ;
        RECT 3.480 1.830 3.650 2.335 ;
      LAYER met1 ;
        RECT 0.660 2.135 3.710 2.365 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.330 1.745 1.660 1.915 ;
        RECT 1.330 1.745 1.660 1.955 ;
        RECT 1.330 1.745 1.695 1.955 ;
        RECT 1.495 1.745 2.875 1.915 ;
        RECT 2.710 1.745 3.040 1.915 ;
        RECT 2.710 1.745 3.040 1.955 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.470 1.745 5.800 1.915 ;
        RECT 5.470 1.745 5.800 1.955 ;
        RECT 5.470 1.745 5.835 1.955 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.745 1.745 5.110 1.955 ;
        RECT 4.780 1.745 5.110 1.915 ;
        RECT 4.780 1.745 5.110 1.955 ;
    END
  END B_N
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 0.380 10.120 0.640 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met2 ;
        RECT 0.000 3.440 10.120 3.700 ;
    END
  END RFP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 10.120 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 10.120 2.040 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.040 10.120 4.080 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 10.120 4.320 ;
    END
  END VPWR
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.755 0.780 1.925 1.450 ;
        RECT 1.755 1.115 1.925 1.435 ;
        RECT 3.825 0.780 3.995 1.450 ;
        RECT 3.825 1.115 3.995 1.435 ;
        RECT 4.055 2.520 4.225 3.190 ;
        RECT 4.055 2.520 4.455 3.190 ;
    END
  END Z
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 2.520 0.545 3.190 ;
        RECT 0.375 0.780 0.545 1.450 ;
        RECT 0.375 0.865 0.545 1.115 ;
        RECT 0.375 2.520 0.545 3.190 ;
        RECT 2.445 0.780 2.615 1.450 ;
        RECT 2.445 0.865 2.615 1.115 ;
    END
  END Z_N
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 10.120 0.085 ;
        RECT 0.000 3.995 10.120 4.165 ;
        RECT 1.065 0.465 1.235 1.115 ;
        RECT 1.065 0.780 1.235 1.450 ;
        RECT 1.215 3.485 1.545 3.655 ;
        RECT 2.215 2.520 2.385 4.080 ;
        RECT 3.055 3.485 3.385 3.655 ;
        RECT 3.135 0.780 3.305 1.450 ;
        RECT 3.135 0.865 3.305 1.115 ;
        RECT 4.515 0.465 4.685 1.115 ;
        RECT 4.515 0.780 4.685 1.450 ;
        RECT 5.205 0.780 5.375 1.450 ;
        RECT 5.205 1.115 5.375 1.435 ;
        RECT 5.895 0.780 6.065 1.450 ;
        RECT 5.895 0.865 6.065 1.115 ;
        RECT 6.585 0.000 6.755 1.165 ;
        RECT 7.195 0.425 7.525 0.595 ;
        RECT 7.965 0.835 8.135 1.165 ;
        RECT 7.965 1.000 8.135 1.435 ;
        RECT 8.575 0.425 8.905 0.595 ;
        RECT 9.345 0.000 9.515 1.165 ;
      LAYER mcon ;
        RECT 0.145 -0.085 0.315 0.085 ;
        RECT 0.145 3.995 0.315 4.165 ;
        RECT 0.375 0.865 0.545 1.035 ;
        RECT 0.375 2.555 0.545 2.725 ;
        RECT 0.605 -0.085 0.775 0.085 ;
        RECT 0.605 3.995 0.775 4.165 ;
        RECT 0.720 2.165 0.890 2.335 ;
        RECT 1.065 -0.085 1.235 0.085 ;
        RECT 1.065 0.465 1.235 0.635 ;
        RECT 1.065 3.995 1.235 4.165 ;
        RECT 1.295 3.485 1.465 3.655 ;
        RECT 1.525 -0.085 1.695 0.085 ;
        RECT 1.525 3.995 1.695 4.165 ;
        RECT 1.755 1.265 1.925 1.435 ;
        RECT 1.985 -0.085 2.155 0.085 ;
        RECT 1.985 3.995 2.155 4.165 ;
        RECT 2.445 -0.085 2.615 0.085 ;
        RECT 2.445 0.865 2.615 1.035 ;
        RECT 2.445 3.995 2.615 4.165 ;
        RECT 2.905 -0.085 3.075 0.085 ;
        RECT 2.905 3.995 3.075 4.165 ;
        RECT 3.135 0.865 3.305 1.035 ;
        RECT 3.135 3.485 3.305 3.655 ;
        RECT 3.365 -0.085 3.535 0.085 ;
        RECT 3.365 3.995 3.535 4.165 ;
        RECT 3.480 2.165 3.650 2.335 ;
        RECT 3.825 -0.085 3.995 0.085 ;
        RECT 3.825 1.265 3.995 1.435 ;
        RECT 3.825 3.995 3.995 4.165 ;
        RECT 4.055 2.955 4.225 3.125 ;
        RECT 4.285 -0.085 4.455 0.085 ;
        RECT 4.285 3.995 4.455 4.165 ;
        RECT 4.515 0.465 4.685 0.635 ;
        RECT 4.745 -0.085 4.915 0.085 ;
        RECT 4.745 3.995 4.915 4.165 ;
        RECT 5.205 -0.085 5.375 0.085 ;
        RECT 5.205 1.265 5.375 1.435 ;
        RECT 5.205 3.995 5.375 4.165 ;
        RECT 5.665 -0.085 5.835 0.085 ;
        RECT 5.665 3.995 5.835 4.165 ;
        RECT 5.895 0.865 6.065 1.035 ;
        RECT 6.125 -0.085 6.295 0.085 ;
        RECT 6.125 3.995 6.295 4.165 ;
        RECT 6.585 -0.085 6.755 0.085 ;
        RECT 6.585 3.995 6.755 4.165 ;
        RECT 7.045 -0.085 7.215 0.085 ;
        RECT 7.045 3.995 7.215 4.165 ;
        RECT 7.275 0.425 7.445 0.595 ;
        RECT 7.505 -0.085 7.675 0.085 ;
        RECT 7.505 3.995 7.675 4.165 ;
        RECT 7.965 -0.085 8.135 0.085 ;
        RECT 7.965 1.265 8.135 1.435 ;
        RECT 7.965 3.995 8.135 4.165 ;
        RECT 8.425 -0.085 8.595 0.085 ;
        RECT 8.425 3.995 8.595 4.165 ;
        RECT 8.655 0.425 8.825 0.595 ;
        RECT 8.885 -0.085 9.055 0.085 ;
        RECT 8.885 3.995 9.055 4.165 ;
        RECT 9.345 -0.085 9.515 0.085 ;
        RECT 9.345 3.995 9.515 4.165 ;
        RECT 9.805 -0.085 9.975 0.085 ;
        RECT 9.805 3.995 9.975 4.165 ;
      LAYER met1 ;
        RECT 0.085 2.525 2.675 2.755 ;
        RECT 0.300 0.820 0.620 1.080 ;
        RECT 0.300 2.510 0.620 2.770 ;
        RECT 1.005 0.435 4.745 0.665 ;
        RECT 1.220 3.440 1.540 3.700 ;
        RECT 1.680 1.220 2.000 1.480 ;
        RECT 1.680 2.910 2.000 3.170 ;
        RECT 1.695 2.925 4.515 3.155 ;
        RECT 2.370 0.820 2.690 1.080 ;
        RECT 2.370 2.510 2.690 2.770 ;
        RECT 3.060 3.440 3.380 3.700 ;
        RECT 3.075 0.835 6.125 1.065 ;
        RECT 3.750 1.220 4.070 1.480 ;
        RECT 3.750 2.910 4.070 3.170 ;
        RECT 5.145 1.235 8.195 1.465 ;
        RECT 7.200 0.380 7.520 0.640 ;
        RECT 8.580 0.380 8.900 0.640 ;
      LAYER via ;
        RECT 0.385 0.875 0.535 1.025 ;
        RECT 0.385 2.565 0.535 2.715 ;
        RECT 1.305 3.495 1.455 3.645 ;
        RECT 1.765 1.275 1.915 1.425 ;
        RECT 1.765 2.965 1.915 3.115 ;
        RECT 2.455 0.875 2.605 1.025 ;
        RECT 2.455 2.565 2.605 2.715 ;
        RECT 3.145 3.495 3.295 3.645 ;
        RECT 3.835 1.275 3.985 1.425 ;
        RECT 3.835 2.965 3.985 3.115 ;
        RECT 7.285 0.435 7.435 0.585 ;
        RECT 8.665 0.435 8.815 0.585 ;
      LAYER met2 ;
        RECT 0.300 0.820 0.620 1.080 ;
        RECT 0.300 2.510 0.620 2.770 ;
        RECT 0.330 0.790 0.590 2.800 ;
        RECT 1.680 1.220 2.000 1.480 ;
        RECT 1.680 2.910 2.000 3.170 ;
        RECT 1.710 1.190 1.970 3.200 ;
        RECT 2.370 0.820 2.690 1.080 ;
        RECT 2.370 2.510 2.690 2.770 ;
        RECT 2.400 0.790 2.660 2.800 ;
        RECT 3.750 1.220 4.070 1.480 ;
        RECT 3.750 2.910 4.070 3.170 ;
        RECT 3.780 1.190 4.040 3.200 ;
  END
END nac130_mcml_xor2_1

END LIBRARY
