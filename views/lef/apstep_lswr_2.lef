# LEF abstract of apstep_lswr_2, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lswr_2
  CLASS CORE ;
  FOREIGN apstep_lswr_2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.375 1.785 5.665 1.995 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.535 1.245 13.825 1.455 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 3.5 0.665 3.7 1.495 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.015 0.22 2.305 2.325 ;
        RECT 5.855 0.22 6.145 1.495 ;
        RECT 7.775 0.22 8.065 0.97 ;
        RECT 8.735 0.65 9.025 0.97 ;
        RECT 10.175 0.65 10.465 0.705 ;
        RECT 11.135 0.65 11.425 0.705 ;
        RECT 2.495 0.665 3.265 0.705 ;
        RECT 3.935 0.665 4.225 0.705 ;
        RECT 4.895 0.665 5.185 1.495 ;
        RECT 6.815 0.665 7.105 1.245 ;
        RECT 2.495 0.705 4.225 0.915 ;
        RECT 9.695 0.705 10.465 0.915 ;
        RECT 10.655 0.705 13.825 0.915 ;
        RECT 2.495 0.915 3.265 0.955 ;
        RECT 3.935 0.915 4.225 1.495 ;
        RECT 9.695 0.915 9.985 1.245 ;
        RECT 10.175 0.915 10.465 0.97 ;
        RECT 11.135 0.915 11.425 0.97 ;
        RECT 13.535 0.915 13.825 1.245 ;
        RECT 10.655 1.19 10.945 1.51 ;
        RECT 11.615 1.19 11.905 1.51 ;
        RECT 7.775 1.205 9.025 1.245 ;
        RECT 6.815 1.245 9.985 1.455 ;
        RECT 13.055 1.245 13.535 1.455 ;
        RECT 6.815 1.455 7.105 1.495 ;
        RECT 7.775 1.455 9.025 1.495 ;
        RECT 9.695 1.455 9.985 1.785 ;
        RECT 3.935 1.745 5.185 1.785 ;
        RECT 5.855 1.745 7.105 1.785 ;
        RECT 3.935 1.785 5.375 1.995 ;
        RECT 5.665 1.785 7.105 1.995 ;
        RECT 9.695 1.785 13.825 1.995 ;
        RECT 3.935 1.995 5.185 2.035 ;
        RECT 5.855 1.995 7.105 2.035 ;
        RECT 12.095 1.995 12.385 2.59 ;
        RECT 13.535 1.995 13.825 3.13 ;
        RECT 3.935 2.27 4.225 2.325 ;
        RECT 4.895 2.27 5.185 2.325 ;
        RECT 6.335 2.27 6.625 2.59 ;
        RECT 7.295 2.27 7.585 2.59 ;
        RECT 8.255 2.27 8.545 2.325 ;
        RECT 13.055 2.27 13.345 2.325 ;
        RECT 9.695 2.285 10.945 2.325 ;
        RECT 2.015 2.325 4.225 2.535 ;
        RECT 4.895 2.325 6.145 2.535 ;
        RECT 8.255 2.325 11.905 2.535 ;
        RECT 12.575 2.325 13.345 2.535 ;
        RECT 3.935 2.535 4.225 2.59 ;
        RECT 4.895 2.535 5.185 2.59 ;
        RECT 5.855 2.535 6.145 2.865 ;
        RECT 8.255 2.535 8.545 2.59 ;
        RECT 9.695 2.535 10.945 2.575 ;
        RECT 13.055 2.535 13.345 2.59 ;
        RECT 9.695 2.575 9.985 3.13 ;
        RECT 6.815 2.81 7.105 2.865 ;
        RECT 7.775 2.81 8.065 2.865 ;
        RECT 10.655 2.81 10.945 2.865 ;
        RECT 11.615 2.81 11.905 3.13 ;
        RECT 12.575 2.81 12.865 3.56 ;
        RECT 5.855 2.865 7.105 3.075 ;
        RECT 7.775 2.865 9.025 3.075 ;
        RECT 10.655 2.865 11.425 3.075 ;
        RECT 6.815 3.075 7.105 3.13 ;
        RECT 7.775 3.075 8.065 3.13 ;
        RECT 10.655 3.075 10.945 3.56 ;
      LAYER Metal2 ;
        RECT 8.78 0.665 10.9 0.955 ;
        RECT 8.78 0.955 8.98 3.115 ;
        RECT 4.94 1.205 5.14 2.575 ;
        RECT 5.9 1.205 6.1 2.285 ;
        RECT 11.18 1.205 11.86 1.495 ;
        RECT 13.1 1.205 13.3 2.825 ;
        RECT 11.18 1.495 11.38 3.115 ;
        RECT 5.9 2.285 6.58 2.575 ;
        RECT 11.66 2.285 12.82 2.575 ;
        RECT 11.66 2.825 13.3 3.115 ;
  END
END apstep_lswr_2

END LIBRARY
