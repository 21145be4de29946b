# LEF abstract of apstep_lsdn_1, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsdn_1
  CLASS CORE ;
  FOREIGN apstep_lsdn_1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 8.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 0.705 3.265 1.995 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.295 1.785 7.585 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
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
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 1.51 ;
        RECT 6.335 0.22 6.625 0.97 ;
        RECT 7.295 0.65 7.585 0.97 ;
        RECT 3.935 0.665 5.185 0.705 ;
        RECT 3.265 0.705 5.185 0.915 ;
        RECT 3.935 0.915 5.185 0.955 ;
        RECT 2.015 1.19 2.305 1.245 ;
        RECT 5.855 1.205 7.585 1.245 ;
        RECT 2.015 1.245 2.785 1.455 ;
        RECT 3.455 1.245 7.585 1.455 ;
        RECT 2.015 1.455 2.305 1.51 ;
        RECT 4.895 1.455 5.185 2.575 ;
        RECT 5.855 1.455 7.585 1.495 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 3.935 1.745 4.225 3.56 ;
        RECT 1.055 1.785 2.975 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 5.855 2.27 6.145 3.56 ;
        RECT 6.815 2.27 7.105 2.325 ;
        RECT 6.815 2.325 7.295 2.535 ;
        RECT 6.815 2.535 7.105 2.59 ;
      LAYER Metal2 ;
        RECT 7.34 0.665 7.54 2.035 ;
        RECT 2.54 1.205 3.7 1.495 ;
  END
END apstep_lsdn_1

END LIBRARY
