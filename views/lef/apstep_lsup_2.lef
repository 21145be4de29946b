# LEF abstract of apstep_lsup_2, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsup_2
  CLASS CORE ;
  FOREIGN apstep_lsup_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.4 BY 7.56 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.535 1.245 13.825 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.4 4 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 11.18 1.205 11.38 6.355 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.4 0.22 ;
        RECT 0 7.34 14.4 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 2.975 0.22 3.265 1.245 ;
        RECT 11.615 0.22 11.905 1.245 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 6.625 0.955 ;
        RECT 12.095 0.665 13.345 0.955 ;
        RECT 8.255 1.19 8.545 1.51 ;
        RECT 9.215 1.19 9.505 1.785 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 1.245 ;
        RECT 4.415 1.205 4.705 3.115 ;
        RECT 5.375 1.205 5.665 3.115 ;
        RECT 6.335 1.205 6.625 1.785 ;
        RECT 12.095 1.205 12.385 1.245 ;
        RECT 13.055 1.205 13.345 1.245 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 2.975 1.245 3.745 1.455 ;
        RECT 11.615 1.245 12.385 1.455 ;
        RECT 13.055 1.245 13.535 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 3.455 1.455 3.745 3.115 ;
        RECT 12.095 1.455 12.385 1.785 ;
        RECT 13.055 1.455 13.345 2.035 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 1.055 1.785 2.495 1.995 ;
        RECT 6.335 1.785 9.505 1.995 ;
        RECT 11.615 1.785 12.385 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 6.335 1.995 6.625 3.115 ;
        RECT 11.615 1.995 11.905 2.865 ;
        RECT 12.095 1.995 12.385 2.035 ;
        RECT 1.055 2.285 1.345 3.56 ;
        RECT 2.015 2.285 2.305 2.865 ;
        RECT 8.255 2.285 9.505 2.325 ;
        RECT 12.095 2.285 13.345 2.575 ;
        RECT 7.775 2.325 9.505 2.535 ;
        RECT 8.255 2.535 9.505 2.575 ;
        RECT 12.095 2.81 12.385 2.865 ;
        RECT 13.055 2.81 13.345 2.865 ;
        RECT 8.255 2.825 9.505 2.865 ;
        RECT 2.015 2.865 3.265 3.075 ;
        RECT 8.255 2.865 11.425 3.075 ;
        RECT 11.615 2.865 12.385 3.075 ;
        RECT 13.055 2.865 13.825 3.075 ;
        RECT 2.015 3.075 2.305 3.115 ;
        RECT 8.255 3.075 9.505 3.115 ;
        RECT 12.095 3.075 12.385 3.13 ;
        RECT 13.055 3.075 13.345 3.13 ;
        RECT 8.255 4.43 8.545 4.75 ;
        RECT 9.215 4.43 9.505 5.025 ;
        RECT 10.175 4.43 10.465 4.75 ;
        RECT 4.415 4.485 8.065 4.695 ;
        RECT 10.655 4.485 13.825 4.695 ;
        RECT 4.415 4.695 4.705 6.355 ;
        RECT 3.455 4.985 3.745 6.105 ;
        RECT 5.375 4.985 5.665 6.105 ;
        RECT 9.215 5.025 13.345 5.235 ;
        RECT 13.055 5.235 13.345 6.355 ;
        RECT 8.255 5.525 10.465 5.565 ;
        RECT 12.095 5.525 12.385 6.105 ;
        RECT 8.255 5.565 11.905 5.775 ;
        RECT 8.255 5.775 10.465 5.815 ;
        RECT 8.255 6.05 8.545 6.37 ;
        RECT 9.215 6.05 9.505 6.105 ;
        RECT 2.975 6.105 3.745 6.315 ;
        RECT 5.375 6.105 6.145 6.315 ;
        RECT 9.215 6.105 10.945 6.315 ;
        RECT 11.615 6.105 12.385 6.315 ;
        RECT 2.975 6.315 3.265 7.34 ;
        RECT 3.455 6.315 3.745 6.355 ;
        RECT 5.375 6.315 5.665 6.355 ;
        RECT 5.855 6.315 6.145 7.34 ;
        RECT 9.215 6.315 9.505 6.645 ;
        RECT 11.615 6.315 11.905 7.34 ;
        RECT 12.095 6.315 12.385 6.355 ;
        RECT 3.455 6.605 5.665 6.895 ;
        RECT 12.095 6.605 13.345 6.895 ;
        RECT 7.775 6.645 9.505 6.855 ;
      LAYER Metal2 ;
        RECT 2.06 0.665 2.26 2.575 ;
        RECT 2.54 0.665 3.7 0.955 ;
        RECT 12.14 0.665 12.34 6.605 ;
        RECT 4.46 1.205 6.58 1.495 ;
        RECT 8.3 1.205 8.5 6.355 ;
        RECT 8.78 1.745 8.98 5.815 ;
        RECT 13.1 1.745 13.3 5.275 ;
        RECT 7.82 2.285 8.02 6.895 ;
        RECT 3.02 2.825 3.22 6.605 ;
        RECT 3.5 2.825 3.7 5.275 ;
        RECT 5.42 2.825 5.62 5.275 ;
        RECT 13.58 2.825 13.78 4.735 ;
        RECT 10.22 3.905 11.18 4.195 ;
        RECT 10.22 4.195 10.42 4.735 ;
        RECT 10.7 4.445 10.9 6.355 ;
        RECT 11.66 5.525 11.86 6.605 ;
        RECT 3.02 6.605 3.7 6.895 ;
        RECT 11.66 6.605 12.34 6.895 ;
  END
END apstep_lsup_2

END LIBRARY
