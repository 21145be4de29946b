# LEF abstract of apstep_lsup_2, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsup_2
  CLASS CORE ;
  FOREIGN apstep_lsup_2 0 0 ;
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
        RECT 9.26 1.205 9.46 6.355 ;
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
        RECT 2.975 0.22 3.265 1.245 ;
        RECT 9.215 0.22 9.505 0.915 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 4.705 0.955 ;
        RECT 6.335 0.665 8.545 0.705 ;
        RECT 5.855 0.705 9.025 0.915 ;
        RECT 9.695 0.705 12.865 0.915 ;
        RECT 5.855 0.915 6.145 1.785 ;
        RECT 6.335 0.915 8.545 0.955 ;
        RECT 9.695 0.915 9.985 1.245 ;
        RECT 11.135 0.915 11.425 2.035 ;
        RECT 12.575 0.915 12.865 1.245 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 6.335 1.205 6.625 2.325 ;
        RECT 7.295 1.205 7.585 2.035 ;
        RECT 8.255 1.205 8.545 1.245 ;
        RECT 10.175 1.205 10.465 1.785 ;
        RECT 12.095 1.205 12.385 2.035 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 2.975 1.245 3.745 1.455 ;
        RECT 8.255 1.245 9.985 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 3.455 1.455 3.745 2.05 ;
        RECT 8.255 1.455 8.545 2.325 ;
        RECT 4.415 1.73 4.705 1.785 ;
        RECT 2.015 1.785 2.495 1.995 ;
        RECT 4.415 1.785 6.145 1.995 ;
        RECT 9.695 1.785 10.465 1.995 ;
        RECT 2.015 1.995 2.305 2.285 ;
        RECT 4.415 1.995 4.705 2.05 ;
        RECT 10.175 1.995 10.465 2.035 ;
        RECT 1.055 2.285 2.305 2.325 ;
        RECT 10.175 2.285 12.385 2.325 ;
        RECT 1.055 2.325 6.145 2.535 ;
        RECT 6.335 2.325 8.545 2.535 ;
        RECT 8.735 2.325 12.385 2.535 ;
        RECT 1.055 2.535 2.305 2.575 ;
        RECT 10.175 2.535 12.385 2.575 ;
        RECT 1.055 2.81 1.345 3.56 ;
        RECT 2.015 2.81 2.305 3.13 ;
        RECT 6.335 2.825 7.585 2.865 ;
        RECT 6.335 2.865 9.505 3.075 ;
        RECT 6.335 3.075 7.585 3.115 ;
        RECT 7.295 4.43 7.585 4.75 ;
        RECT 8.255 4.43 8.545 4.485 ;
        RECT 1.535 4.445 4.705 4.735 ;
        RECT 10.175 4.445 10.465 4.485 ;
        RECT 11.135 4.445 11.425 6.355 ;
        RECT 12.095 4.445 12.385 6.105 ;
        RECT 8.255 4.485 9.025 4.695 ;
        RECT 9.695 4.485 10.465 4.695 ;
        RECT 8.255 4.695 8.545 4.75 ;
        RECT 10.175 4.695 10.465 6.355 ;
        RECT 2.495 5.025 4.705 5.235 ;
        RECT 6.815 5.025 9.025 5.235 ;
        RECT 2.495 5.235 2.785 6.355 ;
        RECT 4.415 5.235 4.705 6.105 ;
        RECT 6.815 5.235 7.105 5.83 ;
        RECT 8.735 5.235 9.025 6.105 ;
        RECT 7.775 5.51 8.065 5.525 ;
        RECT 1.535 5.525 1.825 5.565 ;
        RECT 3.455 5.525 3.745 7.34 ;
        RECT 7.295 5.525 8.545 5.815 ;
        RECT 1.055 5.565 1.825 5.775 ;
        RECT 1.535 5.775 1.825 7.34 ;
        RECT 7.775 5.815 8.065 5.83 ;
        RECT 6.335 6.05 6.625 6.105 ;
        RECT 7.295 6.05 7.585 6.37 ;
        RECT 8.255 6.05 8.545 6.105 ;
        RECT 4.415 6.105 6.625 6.315 ;
        RECT 8.255 6.105 9.985 6.315 ;
        RECT 12.095 6.105 12.865 6.315 ;
        RECT 4.415 6.315 4.705 6.355 ;
        RECT 6.335 6.315 6.625 6.37 ;
        RECT 8.255 6.315 8.545 6.37 ;
        RECT 12.095 6.315 12.385 6.355 ;
        RECT 12.575 6.315 12.865 7.34 ;
        RECT 10.175 6.605 12.385 6.645 ;
        RECT 5.855 6.645 12.385 6.855 ;
        RECT 10.175 6.855 12.385 6.895 ;
      LAYER Metal2 ;
        RECT 1.1 0.665 1.3 5.815 ;
        RECT 2.06 0.665 2.26 4.735 ;
        RECT 3.5 0.665 3.7 5.275 ;
        RECT 8.78 0.665 8.98 4.735 ;
        RECT 9.26 0.665 9.94 0.955 ;
        RECT 9.74 0.955 9.94 4.735 ;
        RECT 7.34 1.745 7.54 6.355 ;
        RECT 12.14 1.745 12.34 4.735 ;
        RECT 5.9 2.285 6.1 6.895 ;
        RECT 7.82 5.525 8.02 6.605 ;
        RECT 6.38 6.065 6.58 6.605 ;
        RECT 9.74 6.065 11.38 6.355 ;
        RECT 6.38 6.605 8.02 6.895 ;
  END
END apstep_lsup_2

END LIBRARY
