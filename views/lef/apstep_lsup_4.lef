# LEF abstract of apstep_lsup_4, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsup_4
  CLASS CORE ;
  FOREIGN apstep_lsup_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 15.36 BY 7.56 ;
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
        RECT 14.495 1.245 14.785 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 15.36 4 ;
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
        RECT 0 -0.22 15.36 0.22 ;
        RECT 0 7.34 15.36 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 2.975 0.22 3.265 1.245 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 4.705 0.955 ;
        RECT 6.335 0.665 10.465 0.705 ;
        RECT 12.095 0.665 14.305 0.705 ;
        RECT 5.855 0.705 14.305 0.915 ;
        RECT 5.855 0.915 6.145 1.785 ;
        RECT 6.335 0.915 10.465 0.955 ;
        RECT 12.095 0.915 14.305 0.955 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 6.335 1.205 6.625 2.035 ;
        RECT 7.295 1.205 7.585 2.325 ;
        RECT 8.255 1.205 8.545 2.035 ;
        RECT 9.215 1.205 9.505 2.325 ;
        RECT 10.175 1.205 10.465 1.245 ;
        RECT 12.095 1.205 12.385 1.245 ;
        RECT 13.055 1.205 13.345 3.115 ;
        RECT 14.015 1.205 14.305 1.245 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 2.975 1.245 3.745 1.455 ;
        RECT 10.175 1.245 12.385 1.455 ;
        RECT 14.015 1.245 14.495 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 3.455 1.455 3.745 2.05 ;
        RECT 10.175 1.455 10.465 2.035 ;
        RECT 12.095 1.455 12.385 2.865 ;
        RECT 14.015 1.455 14.305 3.115 ;
        RECT 4.415 1.73 4.705 1.785 ;
        RECT 2.015 1.785 2.495 1.995 ;
        RECT 4.415 1.785 6.145 1.995 ;
        RECT 2.015 1.995 2.305 2.285 ;
        RECT 4.415 1.995 4.705 2.05 ;
        RECT 1.055 2.285 2.305 2.325 ;
        RECT 1.055 2.325 7.105 2.535 ;
        RECT 7.295 2.325 11.425 2.535 ;
        RECT 1.055 2.535 2.305 2.575 ;
        RECT 7.295 2.535 7.585 2.825 ;
        RECT 1.055 2.81 1.345 3.56 ;
        RECT 2.015 2.81 2.305 3.13 ;
        RECT 6.335 2.825 7.585 3.115 ;
        RECT 8.255 2.865 12.385 3.075 ;
        RECT 12.095 3.075 12.385 3.115 ;
        RECT 8.255 4.43 8.545 5.025 ;
        RECT 9.215 4.43 9.505 4.75 ;
        RECT 10.175 4.43 10.465 4.485 ;
        RECT 1.535 4.445 4.705 4.735 ;
        RECT 12.095 4.445 12.385 6.355 ;
        RECT 13.055 4.445 13.345 6.355 ;
        RECT 14.015 4.445 14.305 6.105 ;
        RECT 6.815 4.485 8.065 4.695 ;
        RECT 10.175 4.485 11.425 4.695 ;
        RECT 6.815 4.695 7.105 5.025 ;
        RECT 10.175 4.695 10.465 5.025 ;
        RECT 2.495 5.025 7.105 5.235 ;
        RECT 7.295 5.025 10.465 5.235 ;
        RECT 2.495 5.235 2.785 6.355 ;
        RECT 4.415 5.235 4.705 6.105 ;
        RECT 7.295 5.235 7.585 6.37 ;
        RECT 6.815 5.51 7.105 5.83 ;
        RECT 7.775 5.51 8.065 5.565 ;
        RECT 1.535 5.525 1.825 5.565 ;
        RECT 3.455 5.525 3.745 7.34 ;
        RECT 8.255 5.525 10.465 5.565 ;
        RECT 1.055 5.565 1.825 5.775 ;
        RECT 7.775 5.565 10.465 5.775 ;
        RECT 1.535 5.775 1.825 7.34 ;
        RECT 7.775 5.775 8.065 5.83 ;
        RECT 8.255 5.775 10.465 5.815 ;
        RECT 6.335 6.05 6.625 6.105 ;
        RECT 8.255 6.05 8.545 6.105 ;
        RECT 4.415 6.105 6.625 6.315 ;
        RECT 8.255 6.105 11.905 6.315 ;
        RECT 14.015 6.105 14.785 6.315 ;
        RECT 4.415 6.315 4.705 6.355 ;
        RECT 6.335 6.315 6.625 6.37 ;
        RECT 8.255 6.315 8.545 6.645 ;
        RECT 14.015 6.315 14.305 6.355 ;
        RECT 14.495 6.315 14.785 7.34 ;
        RECT 12.095 6.605 14.305 6.645 ;
        RECT 6.815 6.645 8.545 6.855 ;
        RECT 8.735 6.645 14.305 6.855 ;
        RECT 12.095 6.855 14.305 6.895 ;
      LAYER Metal2 ;
        RECT 1.1 0.665 1.3 5.815 ;
        RECT 2.06 0.665 2.26 4.735 ;
        RECT 3.5 0.665 3.7 5.275 ;
        RECT 9.26 0.665 9.46 4.735 ;
        RECT 6.38 1.205 8.5 1.495 ;
        RECT 12.14 1.205 14.26 1.495 ;
        RECT 8.3 1.495 8.5 3.115 ;
        RECT 6.86 2.285 7.06 4.985 ;
        RECT 13.1 2.825 14.26 3.115 ;
        RECT 13.1 3.115 13.3 4.445 ;
        RECT 14.06 3.115 14.26 4.735 ;
        RECT 7.82 4.445 8.02 5.815 ;
        RECT 12.14 4.445 13.3 4.735 ;
        RECT 6.86 4.985 7.54 5.275 ;
        RECT 7.34 5.275 7.54 6.605 ;
        RECT 6.86 5.525 7.06 6.895 ;
        RECT 11.66 6.065 13.3 6.355 ;
        RECT 7.34 6.605 8.98 6.895 ;
  END
END apstep_lsup_4

END LIBRARY
