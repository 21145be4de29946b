# LEF abstract of apstep_lsdn_2, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsdn_2
  CLASS CORE ;
  FOREIGN apstep_lsdn_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 9.12 BY 3.78 ;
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
        RECT 8.255 0.705 8.545 1.995 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 9.12 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 9.12 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 1.51 ;
        RECT 5.855 0.22 6.145 0.97 ;
        RECT 7.775 0.22 8.065 0.97 ;
        RECT 6.815 0.65 7.105 0.97 ;
        RECT 2.015 1.19 2.305 1.245 ;
        RECT 3.935 1.205 5.185 1.245 ;
        RECT 5.855 1.205 8.065 1.495 ;
        RECT 2.015 1.245 2.785 1.455 ;
        RECT 3.265 1.245 5.185 1.455 ;
        RECT 2.015 1.455 2.305 1.51 ;
        RECT 3.935 1.455 5.185 1.495 ;
        RECT 5.855 1.495 6.145 1.785 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 1.055 1.785 2.975 1.995 ;
        RECT 5.375 1.785 6.145 1.995 ;
        RECT 6.815 1.785 8.255 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 5.375 1.995 5.665 2.325 ;
        RECT 6.815 1.995 7.105 2.59 ;
        RECT 3.935 2.27 4.225 2.325 ;
        RECT 4.895 2.27 5.185 2.325 ;
        RECT 5.855 2.27 6.145 3.56 ;
        RECT 7.775 2.27 8.065 3.56 ;
        RECT 2.015 2.325 4.225 2.535 ;
        RECT 4.895 2.325 5.665 2.535 ;
        RECT 2.015 2.535 2.305 3.56 ;
        RECT 3.935 2.535 4.225 2.59 ;
        RECT 4.895 2.535 5.185 2.865 ;
        RECT 2.495 2.865 5.185 3.075 ;
      LAYER Metal2 ;
        RECT 6.86 0.665 7.06 2.575 ;
        RECT 2.54 1.205 2.74 3.115 ;
  END
END apstep_lsdn_2

END LIBRARY
