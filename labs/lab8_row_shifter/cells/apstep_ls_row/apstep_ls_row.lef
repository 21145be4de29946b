# LEF abstract of apstep_ls_row, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_ls_row
  CLASS CORE ;
  FOREIGN apstep_ls_row 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.56 BY 7.56 ;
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
        RECT 8.735 4.485 9.025 5.775 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 8.3 1.205 8.5 6.355 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 0 7.34 10.56 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 4.705 0.705 ;
        RECT 2.785 0.705 4.705 0.915 ;
        RECT 5.855 0.705 7.585 0.915 ;
        RECT 3.455 0.915 4.705 0.955 ;
        RECT 5.855 0.915 6.145 1.245 ;
        RECT 7.295 0.915 7.585 1.51 ;
        RECT 6.335 1.19 6.625 1.51 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 3.115 ;
        RECT 4.415 1.205 4.705 1.245 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 4.415 1.245 6.145 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 4.415 1.455 4.705 3.115 ;
        RECT 6.335 1.745 7.585 2.035 ;
        RECT 2.015 1.785 2.495 1.995 ;
        RECT 2.015 1.995 2.305 2.285 ;
        RECT 1.055 2.285 2.305 2.575 ;
        RECT 1.055 2.81 1.345 3.56 ;
        RECT 2.015 2.81 2.305 3.13 ;
        RECT 6.335 2.825 7.585 2.865 ;
        RECT 6.335 2.865 8.545 3.075 ;
        RECT 6.335 3.075 7.585 3.115 ;
        RECT 3.455 4.445 3.745 4.485 ;
        RECT 4.415 4.445 4.705 4.485 ;
        RECT 1.055 4.485 3.745 4.695 ;
        RECT 4.415 4.485 8.735 4.695 ;
        RECT 3.455 4.695 3.745 6.105 ;
        RECT 4.415 4.695 4.705 6.355 ;
        RECT 6.335 5.525 7.585 5.815 ;
        RECT 7.775 5.565 8.735 5.775 ;
        RECT 7.775 5.775 8.065 6.105 ;
        RECT 6.335 6.05 6.625 6.37 ;
        RECT 7.295 6.05 7.585 6.105 ;
        RECT 1.535 6.105 3.745 6.315 ;
        RECT 7.295 6.105 8.065 6.315 ;
        RECT 1.535 6.315 1.825 7.34 ;
        RECT 3.455 6.315 3.745 6.355 ;
        RECT 7.295 6.315 7.585 6.37 ;
        RECT 3.455 6.605 4.705 6.645 ;
        RECT 2.015 6.645 4.705 6.855 ;
        RECT 3.455 6.855 4.705 6.895 ;
      LAYER Metal2 ;
        RECT 1.1 0.665 1.3 4.735 ;
        RECT 2.06 0.665 2.26 6.895 ;
        RECT 6.38 1.205 6.58 6.355 ;
        RECT 7.34 1.205 7.54 5.815 ;
        RECT 6.86 1.745 7.06 4.735 ;
        RECT 3.5 2.825 3.7 4.735 ;
  END
END apstep_ls_row

END LIBRARY
