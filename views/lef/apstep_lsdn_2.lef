# LEF abstract of apstep_lsdn_2, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsdn_2
  CLASS CORE ;
  FOREIGN apstep_lsdn_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 3.78 ;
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
        RECT 7.775 1.785 8.065 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 10.08 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 1.51 ;
        RECT 7.295 0.22 7.585 0.97 ;
        RECT 9.215 0.22 9.505 0.97 ;
        RECT 8.255 0.65 8.545 0.97 ;
        RECT 3.935 0.665 6.145 0.705 ;
        RECT 3.265 0.705 6.145 0.915 ;
        RECT 3.935 0.915 6.145 0.955 ;
        RECT 2.015 1.19 2.305 1.245 ;
        RECT 6.815 1.205 9.505 1.245 ;
        RECT 2.015 1.245 2.785 1.455 ;
        RECT 4.895 1.245 9.505 1.455 ;
        RECT 2.015 1.455 2.305 1.51 ;
        RECT 4.895 1.455 5.185 2.865 ;
        RECT 6.815 1.455 9.505 1.495 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 3.935 1.745 4.225 2.325 ;
        RECT 5.855 1.745 6.145 2.325 ;
        RECT 1.055 1.785 2.975 1.995 ;
        RECT 8.065 1.785 8.545 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 6.815 2.27 7.105 2.325 ;
        RECT 8.735 2.27 9.025 3.56 ;
        RECT 2.015 2.325 4.225 2.535 ;
        RECT 5.855 2.325 7.105 2.535 ;
        RECT 2.015 2.535 2.305 3.56 ;
        RECT 3.935 2.535 4.225 2.575 ;
        RECT 5.855 2.535 6.145 3.56 ;
        RECT 6.815 2.535 7.105 2.59 ;
        RECT 7.775 2.535 8.065 2.59 ;
        RECT 2.495 2.865 5.185 3.075 ;
      LAYER Metal2 ;
        RECT 8.3 0.665 8.5 2.035 ;
        RECT 2.54 1.205 2.74 3.115 ;
  END
END apstep_lsdn_2

END LIBRARY
