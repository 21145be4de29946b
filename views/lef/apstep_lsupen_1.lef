# LEF abstract of apstep_lsupen_1, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsupen_1
  CLASS CORE ;
  FOREIGN apstep_lsupen_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.44 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 0.705 2.785 1.995 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.175 4.485 10.465 5.775 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.575 1.245 12.865 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 13.44 4 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 9.74 1.205 9.94 6.355 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 0 7.34 13.44 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 12.575 0.22 12.865 0.915 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 4.705 0.705 ;
        RECT 2.785 0.705 4.705 0.915 ;
        RECT 6.335 0.705 12.385 0.915 ;
        RECT 3.455 0.915 4.705 0.955 ;
        RECT 12.095 0.915 12.385 1.245 ;
        RECT 6.335 1.19 6.625 1.245 ;
        RECT 7.295 1.19 7.585 1.51 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 3.115 ;
        RECT 4.415 1.205 4.705 2.325 ;
        RECT 8.255 1.205 8.545 2.035 ;
        RECT 9.215 1.205 9.505 2.035 ;
        RECT 11.135 1.205 11.425 2.035 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 5.855 1.245 6.625 1.455 ;
        RECT 12.095 1.245 12.575 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 6.335 1.455 6.625 1.51 ;
        RECT 12.095 1.455 12.385 2.035 ;
        RECT 6.335 1.745 7.585 1.785 ;
        RECT 2.015 1.785 2.495 1.995 ;
        RECT 5.375 1.785 8.065 1.995 ;
        RECT 2.015 1.995 2.305 2.285 ;
        RECT 6.335 1.995 7.585 2.035 ;
        RECT 1.055 2.285 2.305 2.575 ;
        RECT 8.255 2.285 9.505 2.325 ;
        RECT 11.135 2.285 12.385 2.575 ;
        RECT 4.415 2.325 7.105 2.535 ;
        RECT 7.295 2.325 10.465 2.535 ;
        RECT 4.415 2.535 4.705 3.115 ;
        RECT 8.255 2.535 9.505 2.575 ;
        RECT 1.055 2.81 1.345 3.56 ;
        RECT 2.015 2.81 2.305 3.13 ;
        RECT 6.335 2.825 7.585 2.865 ;
        RECT 6.335 2.865 9.985 3.075 ;
        RECT 6.335 3.075 7.585 3.115 ;
        RECT 3.455 4.445 3.745 4.485 ;
        RECT 4.415 4.445 4.705 4.485 ;
        RECT 6.335 4.445 6.625 5.275 ;
        RECT 7.295 4.445 7.585 5.275 ;
        RECT 8.255 4.445 8.545 5.275 ;
        RECT 1.055 4.485 3.745 4.695 ;
        RECT 4.415 4.485 5.665 4.695 ;
        RECT 3.455 4.695 3.745 6.105 ;
        RECT 4.415 4.695 4.705 6.355 ;
        RECT 11.135 4.985 12.385 5.025 ;
        RECT 10.465 5.025 12.385 5.235 ;
        RECT 11.135 5.235 12.385 5.275 ;
        RECT 6.815 5.51 7.105 5.83 ;
        RECT 7.775 5.51 8.065 5.565 ;
        RECT 11.135 5.525 11.425 5.565 ;
        RECT 12.095 5.525 12.385 6.355 ;
        RECT 7.295 5.565 8.065 5.775 ;
        RECT 8.255 5.565 9.505 5.775 ;
        RECT 10.655 5.565 11.425 5.775 ;
        RECT 7.775 5.775 8.065 5.83 ;
        RECT 8.255 5.775 8.545 6.105 ;
        RECT 11.135 5.775 11.425 6.355 ;
        RECT 9.215 6.05 9.505 6.37 ;
        RECT 1.535 6.105 3.745 6.315 ;
        RECT 5.855 6.105 8.545 6.315 ;
        RECT 1.535 6.315 1.825 7.34 ;
        RECT 3.455 6.315 3.745 6.355 ;
        RECT 8.255 6.315 8.545 6.37 ;
        RECT 3.455 6.605 4.705 6.645 ;
        RECT 8.255 6.605 9.505 6.645 ;
        RECT 2.015 6.645 4.705 6.855 ;
        RECT 6.815 6.645 11.425 6.855 ;
        RECT 3.455 6.855 4.705 6.895 ;
        RECT 8.255 6.855 9.505 6.895 ;
      LAYER Metal2 ;
        RECT 1.1 0.665 1.3 4.735 ;
        RECT 2.06 0.665 2.26 6.895 ;
        RECT 6.38 0.665 6.58 4.735 ;
        RECT 12.62 0.665 12.82 1.205 ;
        RECT 5.9 1.205 6.1 6.355 ;
        RECT 6.86 1.205 7.54 1.495 ;
        RECT 11.18 1.205 12.82 1.495 ;
        RECT 6.86 1.495 7.06 6.895 ;
        RECT 11.18 1.495 11.38 1.745 ;
        RECT 5.42 1.745 5.62 4.735 ;
        RECT 7.82 1.745 8.02 6.065 ;
        RECT 8.3 1.745 8.5 4.735 ;
        RECT 9.26 1.745 9.46 5.815 ;
        RECT 10.7 1.745 11.38 2.035 ;
        RECT 12.14 1.745 12.34 5.815 ;
        RECT 10.7 2.035 10.9 5.815 ;
        RECT 7.34 2.285 7.54 5.815 ;
        RECT 10.22 2.285 10.42 4.735 ;
        RECT 11.18 2.285 11.38 6.895 ;
        RECT 3.5 2.825 3.7 4.735 ;
        RECT 7.82 6.065 9.46 6.355 ;
  END
END apstep_lsupen_1

END LIBRARY
