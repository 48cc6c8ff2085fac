VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO asdc_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_and2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.995 1.135 2.27 ;
        RECT 0.735 2.27 0.945 2.545 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.995 3.045 2.205 ;
        RECT 3.045 1.995 3.235 2.27 ;
        RECT 2.835 2.205 3.045 2.545 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.655 1.995 2.065 2.255 ;
        RECT 1.655 2.255 2.205 2.545 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.5 2.01 3.745 2.735 ;
        RECT 3.255 2.735 3.745 3.085 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.295 0.55 0.455 3.15 ;
        RECT 0.455 0.735 0.625 0.945 ;
        RECT 0.455 2.255 0.525 2.545 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.395 0.55 2.555 3.15 ;
        RECT 2.295 0.695 2.395 0.985 ;
        RECT 2.555 2.735 2.625 3.025 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.805 3.02 0.965 3.56 ;
        RECT 1.825 3.02 1.985 3.56 ;
        RECT 2.905 3.02 3.065 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.805 0.22 0.965 0.81 ;
        RECT 2.905 0.22 3.065 0.81 ;
        RECT 3.925 0.22 4.085 1.23 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.825 0.63 1.985 1.74 ;
      RECT 3.415 0.63 3.575 1.58 ;
      RECT 0.635 1.53 0.795 1.58 ;
      RECT 2.735 1.53 2.895 1.58 ;
      RECT 0.635 1.58 1.825 1.74 ;
      RECT 2.735 1.58 4.085 1.74 ;
      RECT 0.635 1.74 0.795 1.79 ;
      RECT 1.315 1.74 1.475 3.28 ;
      RECT 2.735 1.74 2.895 1.79 ;
      RECT 3.925 1.74 4.085 3.28 ;
  END
END asdc_and2_1

MACRO asdc_or2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_or2_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.995 1.105 2.27 ;
        RECT 0.735 2.27 0.945 2.545 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.995 3.045 2.205 ;
        RECT 3.045 1.995 3.155 2.27 ;
        RECT 2.835 2.205 3.045 2.545 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.995 1.615 2.775 ;
        RECT 1.115 2.775 1.615 2.985 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.675 1.995 3.985 2.205 ;
        RECT 3.675 2.205 3.92 2.27 ;
        RECT 3.675 2.27 3.885 2.545 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 0.55 0.425 3.15 ;
        RECT 0.425 0.695 0.585 1.065 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.315 0.55 2.475 0.695 ;
        RECT 2.295 0.695 2.505 0.815 ;
        RECT 2.295 0.815 2.625 1.105 ;
        RECT 2.315 1.105 2.475 3.15 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 3.02 0.935 3.56 ;
        RECT 2.825 3.02 2.985 3.56 ;
        RECT 3.845 3.02 4.005 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.775 0.22 0.935 0.81 ;
        RECT 1.795 0.22 1.955 1.23 ;
        RECT 2.825 0.22 2.985 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 0.63 1.445 1.58 ;
      RECT 3.845 0.63 4.005 1.74 ;
      RECT 0.605 1.53 0.765 1.58 ;
      RECT 2.655 1.53 2.815 1.58 ;
      RECT 0.605 1.58 1.955 1.74 ;
      RECT 2.655 1.58 3.845 1.74 ;
      RECT 0.605 1.74 0.765 1.79 ;
      RECT 1.795 1.74 1.955 3.28 ;
      RECT 2.655 1.74 2.815 1.79 ;
      RECT 3.335 1.74 3.495 3.28 ;
  END
END asdc_or2_1

MACRO asdc_buf_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_buf_1 0 0 ;
  SIZE 3.36 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.995 0.945 2.545 ;
        RECT 0.945 1.995 1.165 2.27 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.55 2.01 2.795 2.665 ;
        RECT 2.295 2.295 2.55 2.665 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.325 0.55 0.485 2.255 ;
        RECT 0.485 0.695 0.585 0.985 ;
        RECT 0.315 2.255 0.525 2.545 ;
        RECT 0.325 2.545 0.485 3.15 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.955 0.55 2.115 3.15 ;
        RECT 1.775 0.735 1.955 1.065 ;
        RECT 2.115 0.855 2.245 1.065 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.835 3.02 0.995 3.56 ;
        RECT 2.465 3.02 2.625 3.56 ;
        RECT 0 3.56 3.36 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.36 0.22 ;
        RECT 0.835 0.22 0.995 0.81 ;
        RECT 2.465 0.22 2.625 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.345 0.63 1.505 3.28 ;
      RECT 2.975 0.63 3.135 3.28 ;
      RECT 0.665 1.53 0.825 1.58 ;
      RECT 2.295 1.53 2.455 1.58 ;
      RECT 0.665 1.58 1.345 1.74 ;
      RECT 2.295 1.58 2.975 1.74 ;
      RECT 0.665 1.74 0.825 1.79 ;
      RECT 2.295 1.74 2.455 1.79 ;
  END
END asdc_buf_1

MACRO asdc_buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_buf_2 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.65 1.995 0.735 2.27 ;
        RECT 0.735 1.995 1.105 2.205 ;
        RECT 0.735 2.205 0.945 2.545 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.995 3.045 2.205 ;
        RECT 3.045 1.995 3.19 2.27 ;
        RECT 2.835 2.205 3.045 2.545 ;
    END
  END A_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.33 0.55 1.49 3.15 ;
        RECT 1.49 0.695 1.545 0.985 ;
        RECT 1.49 1.335 1.825 1.545 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4940 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.35 0.55 2.51 3.15 ;
        RECT 2.295 0.695 2.35 0.985 ;
        RECT 2.51 2.775 2.665 2.985 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 2.55 2 3.56 ;
        RECT 0.82 3.02 0.98 3.56 ;
        RECT 2.86 3.02 3.02 3.56 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
        RECT 0.82 0.22 0.98 0.81 ;
        RECT 1.84 0.22 2 0.81 ;
        RECT 2.86 0.22 3.02 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.31 0.63 0.47 1.58 ;
      RECT 3.37 0.63 3.53 3.28 ;
      RECT 0.99 1.53 1.15 1.79 ;
      RECT 2.69 1.53 2.85 1.58 ;
      RECT 0.31 1.58 0.99 1.74 ;
      RECT 2.69 1.58 3.37 1.74 ;
      RECT 0.31 1.74 0.47 3.28 ;
      RECT 2.69 1.74 2.85 1.79 ;
  END
END asdc_buf_2

MACRO asdc_ao21_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_ao21_1 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.36 1.52 2.625 1.785 ;
        RECT 2.625 1.575 3.025 1.785 ;
        RECT 2.415 1.785 2.625 2.065 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.4 1.52 4.725 1.785 ;
        RECT 4.725 1.575 4.945 1.785 ;
        RECT 4.515 1.785 4.725 2.065 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 1.575 1.84 1.785 ;
        RECT 1.575 1.785 1.785 2.065 ;
        RECT 1.785 1.785 1.84 2.05 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.89 1.79 4.05 2.625 ;
        RECT 4.05 2.295 4.465 2.625 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 1.97 1.365 2.415 ;
        RECT 1.155 2.415 1.585 2.625 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.21 1.97 3.37 2.625 ;
        RECT 2.735 2.295 3.21 2.625 ;
    END
  END C_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.49 0.55 0.65 3.15 ;
        RECT 0.335 0.735 0.49 0.815 ;
        RECT 0.315 0.815 0.49 1.105 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.59 0.55 5.75 3.15 ;
        RECT 5.75 0.735 5.905 1.065 ;
        RECT 5.905 0.855 6.025 1.065 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 5.08 2.55 5.24 3.56 ;
        RECT 1 3.02 1.16 3.56 ;
        RECT 3.04 3.02 3.2 3.56 ;
        RECT 4.57 3.02 4.73 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 1 0.22 1.16 0.81 ;
        RECT 2.53 0.22 2.69 1.23 ;
        RECT 3.04 0.22 3.2 1.23 ;
        RECT 5.08 0.22 5.24 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.55 0.5 3.71 0.55 ;
      RECT 4.57 0.5 4.73 0.76 ;
      RECT 3.55 0.55 4.57 0.71 ;
      RECT 3.55 0.71 3.71 0.76 ;
      RECT 5.25 1.01 5.41 1.27 ;
      RECT 0.83 1.06 2.18 1.22 ;
      RECT 3.55 1.06 5.25 1.22 ;
      RECT 0.83 1.22 0.99 1.73 ;
      RECT 1.51 1.22 1.67 1.36 ;
      RECT 2.02 1.22 2.18 3.28 ;
      RECT 3.55 1.22 3.71 3.28 ;
      RECT 4.06 1.22 4.22 1.36 ;
      RECT 1.51 3.02 1.67 3.28 ;
      RECT 2.53 3.02 2.69 3.28 ;
      RECT 1.39 3.045 1.51 3.255 ;
      RECT 1.67 3.045 1.79 3.255 ;
      RECT 2.41 3.045 2.53 3.255 ;
      RECT 2.69 3.045 2.81 3.255 ;
    LAYER Metal2 ;
      RECT 1.445 3.05 2.755 3.25 ;
  END
END asdc_ao21_1

MACRO asdc_facarry_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_facarry_1 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.635 1.815 3.945 2.025 ;
        RECT 3.735 2.025 3.945 2.245 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.815 4.425 2.245 ;
        RECT 4.425 1.815 4.765 2.025 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.535 1.815 1.815 2.025 ;
        RECT 1.815 1.815 2.025 2.29 ;
        RECT 1.28 2.24 1.44 2.29 ;
        RECT 3.235 2.24 3.395 2.5 ;
        RECT 1.28 2.29 3.235 2.45 ;
        RECT 1.28 2.45 1.44 2.5 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.135 1.815 6.445 2.025 ;
        RECT 6.135 2.025 6.345 2.29 ;
        RECT 4.765 2.24 4.925 2.29 ;
        RECT 6.72 2.24 6.88 2.5 ;
        RECT 4.765 2.29 6.72 2.45 ;
        RECT 4.765 2.45 4.925 2.5 ;
    END
  END B_F
  PIN C_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.215 1.53 2.375 1.79 ;
        RECT 2.375 1.575 2.665 2.025 ;
    END
  END C_T
  PIN C_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.785 1.53 5.945 2.065 ;
        RECT 5.615 1.575 5.785 2.065 ;
        RECT 5.355 1.775 5.615 2.065 ;
    END
  END C_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.43 0.55 0.59 3.15 ;
        RECT 0.375 0.695 0.43 1.105 ;
        RECT 0.315 0.815 0.375 1.105 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 7.57 0.55 7.73 3.15 ;
        RECT 7.73 0.695 7.785 0.985 ;
        RECT 7.415 2.295 7.57 2.505 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.94 3.02 1.1 3.56 ;
        RECT 4 3.02 4.16 3.56 ;
        RECT 7.06 3.02 7.22 3.56 ;
        RECT 0 3.56 8.16 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 8.16 0.22 ;
        RECT 0.94 0.22 1.1 0.76 ;
        RECT 4 0.22 4.16 1.23 ;
        RECT 7.06 0.22 7.22 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.47 0.5 2.63 0.55 ;
      RECT 3.49 0.5 3.65 0.76 ;
      RECT 4.51 0.5 4.67 0.55 ;
      RECT 5.53 0.5 5.69 0.76 ;
      RECT 2.47 0.55 3.49 0.71 ;
      RECT 4.51 0.55 5.53 0.71 ;
      RECT 2.47 0.71 2.63 0.76 ;
      RECT 4.51 0.71 4.67 0.76 ;
      RECT 0.94 1.06 2.98 1.22 ;
      RECT 2.98 1.06 3.14 1.36 ;
      RECT 5.02 1.06 7.06 1.22 ;
      RECT 7.06 1.06 7.22 2.68 ;
      RECT 0.94 1.22 1.1 2.84 ;
      RECT 1.96 1.22 2.12 1.36 ;
      RECT 5.02 1.22 5.18 1.36 ;
      RECT 6.04 1.22 6.2 1.36 ;
      RECT 0.77 1.47 0.94 1.73 ;
      RECT 7.22 1.47 7.39 1.73 ;
      RECT 1.1 2.68 2.98 2.84 ;
      RECT 2.98 2.68 3.14 3.28 ;
      RECT 5.02 2.68 5.18 3.28 ;
      RECT 5.18 2.68 7.22 2.84 ;
      RECT 1.96 3.02 2.12 3.28 ;
      RECT 3.49 3.02 3.65 3.28 ;
      RECT 4.51 3.02 4.67 3.28 ;
      RECT 6.04 3.02 6.2 3.28 ;
      RECT 1.84 3.045 1.96 3.255 ;
      RECT 2.12 3.045 2.24 3.255 ;
      RECT 3.37 3.045 3.49 3.255 ;
      RECT 3.65 3.045 3.77 3.255 ;
      RECT 4.39 3.045 4.51 3.255 ;
      RECT 4.67 3.045 4.79 3.255 ;
      RECT 5.92 3.045 6.04 3.255 ;
      RECT 6.2 3.045 6.32 3.255 ;
    LAYER Metal2 ;
      RECT 1.895 3.05 3.715 3.25 ;
      RECT 4.445 3.05 6.265 3.25 ;
  END
END asdc_facarry_1

MACRO asdc_rcell_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_rcell_1 0 0 ;
  SIZE 4.8 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.735 1.775 0.945 1.87 ;
        RECT 0.615 1.87 0.945 1.995 ;
        RECT 0.615 1.995 1.105 2.205 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.015 1.87 4.175 2.205 ;
        RECT 3.675 1.995 3.885 2.545 ;
        RECT 3.885 1.995 4.015 2.205 ;
    END
  END A_F
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3380 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.295 2.625 1.585 ;
        RECT 2.295 1.585 2.505 1.825 ;
    END
  END RESET
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4580 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.805 0.55 1.965 1.72 ;
        RECT 1.965 0.695 2.025 0.985 ;
        RECT 1.295 1.72 1.455 3.15 ;
        RECT 1.455 1.72 1.965 1.88 ;
        RECT 1.155 2.735 1.295 3.025 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4580 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.825 0.55 2.985 1.72 ;
        RECT 2.775 0.695 2.825 0.985 ;
        RECT 2.825 1.72 3.335 1.88 ;
        RECT 3.335 1.72 3.495 3.15 ;
        RECT 3.255 2.255 3.335 2.545 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 2.315 2.55 2.475 3.56 ;
        RECT 0.785 3.02 0.945 3.56 ;
        RECT 3.845 3.02 4.005 3.56 ;
        RECT 0 3.56 4.8 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.8 0.22 ;
        RECT 0.785 0.22 0.945 0.76 ;
        RECT 2.315 0.22 2.475 0.81 ;
        RECT 3.845 0.22 4.005 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.275 0.63 0.435 1.06 ;
      RECT 4.355 0.63 4.515 3.28 ;
      RECT 1.465 1.01 1.625 1.27 ;
      RECT 3.165 1.01 3.325 1.06 ;
      RECT 0.275 1.06 1.465 1.22 ;
      RECT 3.165 1.06 4.355 1.22 ;
      RECT 0.275 1.22 0.435 3.28 ;
      RECT 3.165 1.22 3.325 1.27 ;
  END
END asdc_rcell_1

MACRO asdc_rreg_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_rreg_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 1.575 1.215 1.785 ;
        RECT 1.055 1.785 1.215 2.025 ;
        RECT 1.215 1.815 1.405 2.025 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.985 1.575 6.145 1.815 ;
        RECT 6.145 1.575 6.385 1.785 ;
        RECT 5.735 1.815 6.145 2.025 ;
    END
  END A_F
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7800 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.675 1.295 3.885 1.47 ;
        RECT 3.52 1.47 3.885 1.575 ;
        RECT 3.52 1.575 3.985 1.785 ;
    END
  END RESET
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4890 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.245 0.5 2.405 1.72 ;
        RECT 2.405 0.695 2.505 0.985 ;
        RECT 1.735 1.72 2.405 1.88 ;
        RECT 1.735 1.88 1.895 3.15 ;
        RECT 0.545 2.17 0.705 2.22 ;
        RECT 0.545 2.22 1.735 2.38 ;
        RECT 0.545 2.38 0.705 2.43 ;
        RECT 1.155 2.38 1.365 2.545 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4890 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.795 0.5 4.955 1.72 ;
        RECT 4.695 0.695 4.795 0.985 ;
        RECT 4.795 1.72 5.305 1.88 ;
        RECT 5.305 1.72 5.465 2.22 ;
        RECT 6.495 2.17 6.655 2.43 ;
        RECT 5.305 2.22 6.495 2.38 ;
        RECT 5.305 2.38 5.465 3.15 ;
        RECT 5.465 2.735 5.565 3.025 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.225 3.02 1.385 3.56 ;
        RECT 2.755 3.02 2.915 3.56 ;
        RECT 4.285 3.02 4.445 3.56 ;
        RECT 5.815 3.02 5.975 3.56 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.205 0.22 0.365 0.76 ;
        RECT 1.225 0.22 1.385 0.76 ;
        RECT 3.265 0.22 3.425 0.91 ;
        RECT 5.815 0.22 5.975 0.76 ;
        RECT 6.835 0.22 6.995 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.715 0.5 0.875 1.06 ;
      RECT 6.325 0.5 6.485 1.06 ;
      RECT 1.905 1.01 2.065 1.27 ;
      RECT 5.135 1.01 5.295 1.06 ;
      RECT 0.205 1.06 1.905 1.22 ;
      RECT 5.135 1.06 6.995 1.22 ;
      RECT 0.205 1.22 0.365 3.28 ;
      RECT 5.135 1.22 5.295 1.27 ;
      RECT 6.835 1.22 6.995 3.28 ;
      RECT 2.245 2.22 3.265 2.38 ;
      RECT 3.265 2.22 3.425 3.15 ;
      RECT 3.775 2.22 4.795 2.38 ;
      RECT 4.795 2.22 4.955 3.15 ;
      RECT 2.245 2.38 2.405 3.15 ;
      RECT 3.775 2.38 3.935 3.15 ;
  END
END asdc_rreg_1

MACRO asdc_xor2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_xor2_1 0 0 ;
  SIZE 7.2 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.56 1.49 5.865 1.93 ;
        RECT 5.495 1.515 5.56 1.725 ;
        RECT 5.655 1.93 5.865 2.665 ;
        RECT 5.865 2.295 6.025 2.505 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.635 2.295 3.925 2.415 ;
        RECT 3.52 2.32 3.635 2.415 ;
        RECT 3.52 2.415 3.985 2.625 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 1.775 5.145 1.93 ;
        RECT 2.45 1.93 5.26 2.09 ;
        RECT 4.695 2.09 4.905 2.245 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.255 1.115 3.465 1.59 ;
        RECT 1.94 1.59 4.75 1.75 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.205 0.55 0.365 3.15 ;
        RECT 0.365 1.575 0.625 1.785 ;
        RECT 0.365 2.295 0.565 2.505 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 6.835 0.55 6.995 3.15 ;
        RECT 6.575 1.575 6.835 1.785 ;
        RECT 6.575 2.295 6.835 2.505 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.715 3.02 0.875 3.56 ;
        RECT 1.735 3.02 1.895 3.56 ;
        RECT 5.305 3.02 5.465 3.56 ;
        RECT 6.325 3.02 6.485 3.56 ;
        RECT 0 3.56 7.2 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 7.2 0.22 ;
        RECT 0.715 0.22 0.875 0.76 ;
        RECT 1.225 0.22 1.385 0.76 ;
        RECT 3.265 0.22 3.425 0.76 ;
        RECT 5.815 0.22 5.975 0.76 ;
        RECT 6.325 0.22 6.485 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.545 1.01 0.705 1.06 ;
      RECT 6.495 1.01 6.655 1.27 ;
      RECT 2.635 1.035 3.035 1.245 ;
      RECT 4.165 1.035 4.565 1.06 ;
      RECT 0.545 1.06 2.635 1.22 ;
      RECT 4.165 1.06 6.495 1.22 ;
      RECT 0.545 1.22 0.705 1.27 ;
      RECT 2.245 1.22 2.405 1.36 ;
      RECT 4.165 1.22 4.565 1.245 ;
      RECT 4.795 1.22 4.955 1.36 ;
      RECT 1.48 1.49 1.64 1.515 ;
      RECT 1.415 1.515 1.705 1.725 ;
      RECT 1.48 1.725 1.64 1.93 ;
      RECT 2.635 2.635 3.035 2.845 ;
      RECT 4.165 2.635 4.565 2.845 ;
      RECT 2.755 2.845 2.915 3.28 ;
      RECT 4.285 2.845 4.445 3.28 ;
      RECT 3.265 2.87 3.425 3.055 ;
      RECT 3.775 2.87 3.935 3.055 ;
      RECT 1.225 3.02 1.385 3.095 ;
      RECT 2.245 3.02 2.405 3.055 ;
      RECT 4.795 3.02 4.955 3.055 ;
      RECT 5.815 3.02 5.975 3.095 ;
      RECT 2.22 3.055 2.43 3.345 ;
      RECT 3.24 3.055 3.45 3.345 ;
      RECT 3.75 3.055 3.96 3.345 ;
      RECT 4.77 3.055 4.98 3.345 ;
      RECT 1.105 3.095 1.505 3.305 ;
      RECT 2.125 3.095 2.22 3.305 ;
      RECT 2.43 3.095 2.525 3.305 ;
      RECT 4.675 3.095 4.77 3.305 ;
      RECT 4.98 3.095 5.075 3.305 ;
      RECT 5.695 3.095 6.095 3.305 ;
    LAYER Metal2 ;
      RECT 1.46 0.55 5.54 0.75 ;
      RECT 5.54 0.55 5.74 1.765 ;
      RECT 1.46 0.75 1.66 1.765 ;
      RECT 2.735 0.995 2.935 2.885 ;
      RECT 4.265 0.995 4.465 2.885 ;
      RECT 1.16 3.1 3.49 3.3 ;
      RECT 3.71 3.1 6.04 3.3 ;
  END
END asdc_xor2_1

MACRO asdc_s2d_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_s2d_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2990 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.675 1.775 3.885 2.06 ;
        RECT 2.735 1.995 3.025 2.06 ;
        RECT 0.605 2.01 0.765 2.06 ;
        RECT 4.515 2.01 4.675 2.27 ;
        RECT 0.605 2.06 4.515 2.22 ;
        RECT 0.605 2.22 0.765 2.27 ;
    END
  END A
  PIN RESET
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.7020 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.795 1.335 3.085 1.47 ;
        RECT 2.795 1.47 3.23 1.575 ;
        RECT 2.735 1.575 3.23 1.785 ;
    END
  END RESET
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4695 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.795 0.55 1.955 0.695 ;
        RECT 1.795 0.695 2.025 0.855 ;
        RECT 1.795 0.855 2.245 1.065 ;
        RECT 1.795 1.065 1.955 1.67 ;
        RECT 1.165 1.645 1.565 1.67 ;
        RECT 1.165 1.67 1.565 1.855 ;
        RECT 1.565 1.67 1.955 1.83 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5950 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.855 0.55 5.015 3.15 ;
        RECT 3.325 0.575 3.485 1.06 ;
        RECT 3.325 1.06 4.855 1.22 ;
        RECT 4.215 1.22 4.425 1.405 ;
        RECT 5.015 1.815 5.185 2.025 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 2.87 0.935 3.56 ;
        RECT 2.305 3.02 2.465 3.56 ;
        RECT 3.835 3.02 3.995 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.775 0.22 0.935 0.76 ;
        RECT 2.815 0.22 2.975 0.835 ;
        RECT 4.345 0.22 4.505 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.265 0.55 0.425 1.06 ;
      RECT 1.455 1.01 1.615 1.27 ;
      RECT 0.265 1.06 1.455 1.22 ;
      RECT 0.265 1.22 0.425 3.13 ;
      RECT 1.285 2.55 1.445 2.745 ;
      RECT 1.795 2.55 1.955 2.68 ;
      RECT 2.815 2.55 2.975 3.15 ;
      RECT 3.325 2.55 3.485 2.68 ;
      RECT 4.345 2.55 4.505 3.15 ;
      RECT 1.795 2.68 2.815 2.84 ;
      RECT 3.325 2.68 4.345 2.84 ;
      RECT 1.165 2.745 1.565 2.955 ;
      RECT 1.795 2.84 1.955 3.15 ;
      RECT 3.325 2.84 3.485 3.15 ;
      RECT 1.285 2.955 1.445 3.15 ;
    LAYER Metal2 ;
      RECT 1.265 1.605 1.465 2.995 ;
  END
END asdc_s2d_1

MACRO asdc_d2s_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdc_d2s_1 0 0 ;
  SIZE 4.32 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.295 1.535 2.505 1.775 ;
        RECT 2.295 1.775 2.625 2.065 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.635 2.07 1.795 2.415 ;
        RECT 1.995 2.255 2.205 2.625 ;
        RECT 1.635 2.415 1.995 2.625 ;
    END
  END A_F
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.845 0.55 4.005 3.15 ;
        RECT 3.695 0.735 3.845 0.815 ;
        RECT 3.675 0.815 3.845 1.105 ;
    END
  END Y
  PIN V
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.275 0.55 0.435 3.15 ;
        RECT 0.435 1.155 0.625 1.365 ;
        RECT 0.435 2.255 0.525 2.545 ;
    END
  END V
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.785 2.55 0.945 3.56 ;
        RECT 3.335 2.55 3.495 3.56 ;
        RECT 2.315 3.02 2.475 3.56 ;
        RECT 0 3.56 4.32 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 4.32 0.22 ;
        RECT 0.785 0.22 0.945 0.76 ;
        RECT 2.315 0.22 2.475 0.76 ;
        RECT 3.335 0.22 3.495 0.81 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.805 0.63 1.965 1.88 ;
      RECT 2.825 0.63 2.985 1.52 ;
      RECT 3.505 1.47 3.665 1.73 ;
      RECT 2.825 1.52 3.505 1.68 ;
      RECT 0.615 1.67 0.775 1.72 ;
      RECT 2.825 1.68 2.985 3.28 ;
      RECT 0.615 1.72 1.805 1.88 ;
      RECT 0.615 1.88 0.775 1.93 ;
      RECT 1.295 1.88 1.455 3.28 ;
  END
END asdc_d2s_1

MACRO asdd_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN asdd_and2_1 0 0 ;
  SIZE 5.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.735 1.575 3.215 1.785 ;
        RECT 2.795 1.785 3.215 1.93 ;
        RECT 2.795 1.93 3.085 2.025 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.695 1.575 4.15 1.815 ;
        RECT 3.635 1.815 4.15 2.025 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2730 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.5 1.87 4.66 2.58 ;
        RECT 3.675 2.255 3.885 2.415 ;
        RECT 2.545 2.37 2.705 2.42 ;
        RECT 3.675 2.415 3.985 2.42 ;
        RECT 2.545 2.42 4.5 2.58 ;
        RECT 2.545 2.58 2.705 2.63 ;
        RECT 3.675 2.58 3.985 2.625 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1560 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.61 2.17 1.77 2.415 ;
        RECT 1.995 2.255 2.205 2.625 ;
        RECT 1.61 2.415 1.995 2.625 ;
    END
  END B_F
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 5.35 0.55 5.51 3.15 ;
        RECT 5.51 0.815 5.565 1.105 ;
        RECT 5.135 1.995 5.35 2.205 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.25 0.55 0.41 3.15 ;
        RECT 0.41 1.155 0.625 1.365 ;
        RECT 0.41 2.295 0.565 2.505 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.76 2.55 0.92 3.56 ;
        RECT 4.84 2.55 5 3.56 ;
        RECT 2.8 3.02 2.96 3.56 ;
        RECT 0 3.56 5.76 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.76 0.22 ;
        RECT 0.76 0.22 0.92 0.81 ;
        RECT 3.31 0.22 3.47 0.76 ;
        RECT 4.84 0.22 5 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 3.82 0.5 3.98 0.76 ;
      RECT 1.66 0.525 2.06 0.735 ;
      RECT 3.7 0.525 3.82 0.735 ;
      RECT 3.98 0.525 4.1 0.735 ;
      RECT 2.29 0.63 2.45 1.06 ;
      RECT 1.78 0.735 1.94 1.83 ;
      RECT 4.21 1.035 4.61 1.06 ;
      RECT 2.29 1.06 5.01 1.22 ;
      RECT 5.01 1.06 5.17 1.73 ;
      RECT 2.29 1.22 2.45 1.23 ;
      RECT 4.21 1.22 4.61 1.245 ;
      RECT 0.59 1.62 0.75 1.67 ;
      RECT 0.59 1.67 1.78 1.83 ;
      RECT 0.59 1.83 0.75 1.88 ;
      RECT 1.27 1.83 1.43 3.28 ;
      RECT 4.33 3.02 4.49 3.28 ;
      RECT 4.21 3.045 4.33 3.255 ;
      RECT 4.49 3.045 4.61 3.255 ;
    LAYER Metal2 ;
      RECT 1.715 0.53 4.045 0.73 ;
      RECT 4.31 0.995 4.51 3.295 ;
  END
END asdd_and2_1

MACRO dcvs_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dcvs_and2_1 0 0 ;
  SIZE 5.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 1.995 1.995 2.205 ;
        RECT 1.995 1.995 2.205 2.545 ;
        RECT 1.54 2.205 1.7 2.43 ;
    END
  END A_T
  PIN A_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.215 1.995 3.74 2.505 ;
    END
  END A_F
  PIN B_T
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.995 2.735 2.205 2.77 ;
        RECT 1.995 2.77 2.21 3.045 ;
        RECT 1.775 2.835 1.995 3.045 ;
    END
  END B_T
  PIN B_F
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.1170 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 3.07 2.77 3.23 3.045 ;
        RECT 3.23 2.775 3.505 3.045 ;
    END
  END B_F
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.3120 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 2.835 1.295 3.045 1.575 ;
        RECT 1.115 1.55 1.275 1.6 ;
        RECT 4.005 1.55 4.165 1.81 ;
        RECT 2.735 1.575 3.045 1.6 ;
        RECT 1.115 1.6 4.005 1.76 ;
        RECT 1.115 1.76 1.275 1.81 ;
        RECT 2.735 1.76 3.045 1.785 ;
    END
  END CLK
  PIN Y_T
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.265 0.55 0.425 3.15 ;
        RECT 0.425 1.995 0.625 2.205 ;
        RECT 0.425 2.735 0.525 3.025 ;
    END
  END Y_T
  PIN Y_F
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4420 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 4.855 0.55 5.015 3.15 ;
        RECT 5.015 0.855 5.185 1.065 ;
        RECT 4.655 1.995 4.855 2.205 ;
    END
  END Y_F
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.775 3.02 0.935 3.56 ;
        RECT 4.345 3.02 4.505 3.56 ;
        RECT 0 3.56 5.28 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 5.28 0.22 ;
        RECT 0.775 0.22 0.935 0.76 ;
        RECT 4.345 0.22 4.505 0.76 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.815 0.5 2.975 0.55 ;
      RECT 3.835 0.5 3.995 0.76 ;
      RECT 2.815 0.55 3.835 0.71 ;
      RECT 2.305 0.63 2.465 1.23 ;
      RECT 2.815 0.71 2.975 0.76 ;
      RECT 1.165 1.035 1.565 1.06 ;
      RECT 3.715 1.035 4.115 1.06 ;
      RECT 0.605 1.06 2.305 1.22 ;
      RECT 3.325 1.06 4.515 1.22 ;
      RECT 4.515 1.06 4.675 1.73 ;
      RECT 0.605 1.22 0.765 1.73 ;
      RECT 1.165 1.22 1.565 1.245 ;
      RECT 3.325 1.22 3.485 1.36 ;
      RECT 3.715 1.22 4.115 1.245 ;
      RECT 1.285 3.02 1.445 3.28 ;
      RECT 3.835 3.02 3.995 3.28 ;
      RECT 1.165 3.045 1.285 3.255 ;
      RECT 1.445 3.045 1.565 3.255 ;
      RECT 3.715 3.045 3.835 3.255 ;
      RECT 3.995 3.045 4.115 3.255 ;
    LAYER Metal2 ;
      RECT 1.265 0.995 1.465 3.295 ;
      RECT 3.815 0.995 4.015 3.295 ;
  END
END dcvs_and2_1

END LIBRARY
