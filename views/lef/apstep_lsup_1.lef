# LEF abstract of apstep_lsup_1, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsup_1
  CLASS CORE ;
  FOREIGN apstep_lsup_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 12.48 BY 7.56 ;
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
        RECT 11.615 1.245 11.905 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 12.48 4 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.78 1.205 8.98 6.355 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 12.48 0.22 ;
        RECT 0 7.34 12.48 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 5.855 0.22 6.145 1.245 ;
        RECT 10.175 0.22 10.465 1.51 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 5.665 0.705 ;
        RECT 2.785 0.705 5.665 0.915 ;
        RECT 7.295 0.705 9.025 0.915 ;
        RECT 3.455 0.915 5.665 0.955 ;
        RECT 7.295 0.915 7.585 1.51 ;
        RECT 8.255 1.19 8.545 1.245 ;
        RECT 11.135 1.19 11.425 1.245 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 2.575 ;
        RECT 4.415 1.205 4.705 2.865 ;
        RECT 5.375 1.205 5.665 1.245 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 5.375 1.245 6.145 1.455 ;
        RECT 8.255 1.245 9.025 1.455 ;
        RECT 11.135 1.245 11.615 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 5.375 1.455 5.665 2.575 ;
        RECT 8.255 1.455 8.545 1.51 ;
        RECT 8.735 1.455 9.025 2.325 ;
        RECT 11.135 1.455 11.425 1.51 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 7.295 1.745 8.545 1.785 ;
        RECT 1.055 1.785 2.495 1.995 ;
        RECT 6.815 1.785 8.545 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 7.295 1.995 8.545 2.035 ;
        RECT 1.055 2.285 1.345 3.56 ;
        RECT 2.015 2.285 2.305 3.115 ;
        RECT 10.175 2.285 11.425 2.325 ;
        RECT 6.815 2.325 11.425 2.535 ;
        RECT 6.815 2.535 7.105 2.865 ;
        RECT 10.175 2.535 11.425 2.575 ;
        RECT 7.295 2.825 8.545 2.865 ;
        RECT 4.415 2.865 7.105 3.075 ;
        RECT 7.295 2.865 9.025 3.075 ;
        RECT 7.295 3.075 8.545 3.115 ;
        RECT 7.295 4.43 7.585 5.025 ;
        RECT 8.255 4.43 8.545 4.485 ;
        RECT 4.415 4.485 7.105 4.695 ;
        RECT 8.255 4.485 11.905 4.695 ;
        RECT 4.415 4.695 4.705 6.355 ;
        RECT 8.255 4.695 8.545 4.75 ;
        RECT 3.455 4.985 3.745 6.105 ;
        RECT 5.375 4.985 5.665 6.105 ;
        RECT 6.815 5.025 9.025 5.235 ;
        RECT 6.815 5.235 7.105 6.105 ;
        RECT 7.295 5.525 8.545 5.815 ;
        RECT 7.295 6.05 7.585 6.105 ;
        RECT 8.255 6.05 8.545 6.645 ;
        RECT 1.535 6.105 3.745 6.315 ;
        RECT 5.375 6.105 6.145 6.315 ;
        RECT 6.815 6.105 7.585 6.315 ;
        RECT 1.535 6.315 1.825 7.34 ;
        RECT 3.455 6.315 3.745 6.355 ;
        RECT 5.375 6.315 5.665 6.355 ;
        RECT 5.855 6.315 6.145 7.34 ;
        RECT 7.295 6.315 7.585 6.37 ;
        RECT 3.455 6.605 5.665 6.645 ;
        RECT 2.015 6.645 5.665 6.855 ;
        RECT 6.815 6.645 8.545 6.855 ;
        RECT 3.455 6.855 5.665 6.895 ;
      LAYER Metal2 ;
        RECT 2.06 0.665 2.26 6.895 ;
        RECT 8.78 0.665 8.98 1.205 ;
        RECT 6.86 1.745 7.06 6.895 ;
        RECT 3.5 2.285 3.7 5.275 ;
        RECT 5.42 2.285 5.62 5.275 ;
        RECT 7.34 2.285 7.54 5.815 ;
        RECT 11.66 2.285 11.86 4.735 ;
  END
END apstep_lsup_1

END LIBRARY
