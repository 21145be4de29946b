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
        RECT 10.175 0.22 10.465 0.705 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 4.705 0.705 ;
        RECT 2.785 0.705 4.705 0.915 ;
        RECT 5.855 0.705 7.585 0.915 ;
        RECT 10.175 0.705 10.945 0.915 ;
        RECT 11.135 0.705 12.865 0.915 ;
        RECT 3.455 0.915 4.705 0.955 ;
        RECT 5.855 0.915 6.145 1.245 ;
        RECT 7.295 0.915 7.585 1.245 ;
        RECT 10.175 0.915 10.465 2.035 ;
        RECT 11.135 0.915 11.425 2.035 ;
        RECT 12.575 0.915 12.865 1.245 ;
        RECT 6.335 1.19 6.625 1.51 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 3.115 ;
        RECT 4.415 1.205 4.705 1.245 ;
        RECT 12.095 1.205 12.385 2.035 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 4.415 1.245 6.145 1.455 ;
        RECT 7.295 1.245 9.985 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 4.415 1.455 4.705 2.865 ;
        RECT 7.295 1.455 7.585 1.51 ;
        RECT 9.695 1.455 9.985 2.325 ;
        RECT 6.335 1.745 7.585 1.785 ;
        RECT 2.015 1.785 2.495 1.995 ;
        RECT 5.855 1.785 7.585 1.995 ;
        RECT 2.015 1.995 2.305 2.285 ;
        RECT 6.335 1.995 7.585 2.035 ;
        RECT 1.055 2.285 2.305 2.575 ;
        RECT 10.175 2.285 12.385 2.325 ;
        RECT 9.695 2.325 12.385 2.535 ;
        RECT 10.175 2.535 12.385 2.575 ;
        RECT 1.055 2.81 1.345 3.56 ;
        RECT 2.015 2.81 2.305 3.13 ;
        RECT 6.335 2.825 7.585 2.865 ;
        RECT 4.415 2.865 5.665 3.075 ;
        RECT 6.335 2.865 9.505 3.075 ;
        RECT 4.415 3.075 4.705 3.115 ;
        RECT 6.335 3.075 7.585 3.115 ;
        RECT 3.455 4.445 3.745 6.105 ;
        RECT 4.415 4.445 4.705 4.485 ;
        RECT 6.335 4.445 6.625 5.025 ;
        RECT 7.295 4.445 7.585 5.275 ;
        RECT 8.255 4.445 8.545 4.485 ;
        RECT 4.415 4.485 6.145 4.695 ;
        RECT 8.255 4.485 11.425 4.695 ;
        RECT 4.415 4.695 4.705 6.105 ;
        RECT 8.255 4.695 8.545 5.275 ;
        RECT 5.855 5.025 6.625 5.235 ;
        RECT 6.335 5.235 6.625 5.275 ;
        RECT 6.335 5.525 8.545 5.565 ;
        RECT 5.375 5.565 8.545 5.775 ;
        RECT 6.335 5.775 8.545 5.815 ;
        RECT 6.335 6.05 6.625 6.37 ;
        RECT 7.295 6.05 7.585 6.645 ;
        RECT 1.535 6.105 3.745 6.315 ;
        RECT 4.415 6.105 6.145 6.315 ;
        RECT 1.535 6.315 1.825 7.34 ;
        RECT 3.455 6.315 3.745 6.355 ;
        RECT 4.415 6.315 4.705 6.355 ;
        RECT 5.855 6.315 6.145 6.645 ;
        RECT 3.455 6.605 4.705 6.645 ;
        RECT 2.015 6.645 4.705 6.855 ;
        RECT 5.855 6.645 7.585 6.855 ;
        RECT 10.655 6.645 10.945 7.34 ;
        RECT 3.455 6.855 4.705 6.895 ;
      LAYER Metal2 ;
        RECT 2.06 0.665 2.26 6.895 ;
        RECT 10.7 0.665 10.9 1.205 ;
        RECT 6.38 1.205 6.58 4.445 ;
        RECT 10.7 1.205 12.34 1.495 ;
        RECT 10.7 1.495 10.9 6.895 ;
        RECT 5.9 1.745 6.1 4.735 ;
        RECT 11.18 1.745 11.38 4.735 ;
        RECT 3.5 2.825 3.7 4.735 ;
        RECT 5.42 2.825 5.62 5.815 ;
        RECT 6.38 4.445 7.54 4.735 ;
        RECT 6.38 4.735 6.58 6.355 ;
        RECT 5.9 4.985 6.1 6.605 ;
        RECT 6.86 4.985 8.5 5.275 ;
        RECT 6.86 5.275 7.06 6.605 ;
        RECT 5.9 6.605 7.06 6.895 ;
  END
END apstep_lsup_2

END LIBRARY
