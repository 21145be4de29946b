# LEF abstract of apstep_lsupen_1, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsupen_1
  CLASS CORE ;
  FOREIGN apstep_lsupen_1 0 0 ;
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
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.495 4.485 14.785 5.775 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 1.245 8.065 2.535 ;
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
        RECT 12.14 1.205 12.34 6.355 ;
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
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 13.055 0.665 14.305 0.705 ;
        RECT 2.785 0.705 6.145 0.915 ;
        RECT 6.335 0.705 9.025 0.915 ;
        RECT 9.695 0.705 14.305 0.915 ;
        RECT 6.335 0.915 6.625 2.575 ;
        RECT 13.055 0.915 14.305 0.955 ;
        RECT 9.215 1.19 9.505 2.325 ;
        RECT 10.175 1.19 10.465 1.51 ;
        RECT 11.135 1.19 11.425 1.51 ;
        RECT 13.055 1.19 13.345 1.51 ;
        RECT 14.015 1.19 14.305 1.785 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 2.575 ;
        RECT 4.415 1.205 4.705 2.575 ;
        RECT 5.375 1.205 5.665 2.575 ;
        RECT 7.295 1.205 7.585 2.575 ;
        RECT 1.055 1.245 2.495 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 9.695 1.73 9.985 2.05 ;
        RECT 10.655 1.73 10.945 2.05 ;
        RECT 1.055 1.745 2.305 1.785 ;
        RECT 1.055 1.785 2.495 1.995 ;
        RECT 11.135 1.785 14.305 1.995 ;
        RECT 1.055 1.995 2.305 2.035 ;
        RECT 11.135 1.995 11.425 2.325 ;
        RECT 1.055 2.285 1.345 3.56 ;
        RECT 2.015 2.285 2.305 3.115 ;
        RECT 13.055 2.285 14.305 2.325 ;
        RECT 8.255 2.325 11.425 2.535 ;
        RECT 11.615 2.325 14.305 2.535 ;
        RECT 13.055 2.535 14.305 2.575 ;
        RECT 3.935 2.81 4.225 2.865 ;
        RECT 4.895 2.81 5.185 2.865 ;
        RECT 5.855 2.81 6.145 2.865 ;
        RECT 6.815 2.81 7.105 2.865 ;
        RECT 13.055 2.81 13.345 3.13 ;
        RECT 14.015 2.81 14.305 2.865 ;
        RECT 9.215 2.825 10.465 2.865 ;
        RECT 3.935 2.865 5.185 3.075 ;
        RECT 5.855 2.865 7.105 3.075 ;
        RECT 9.215 2.865 12.385 3.075 ;
        RECT 14.015 2.865 14.785 3.075 ;
        RECT 3.935 3.075 4.225 3.13 ;
        RECT 4.895 3.075 5.185 3.13 ;
        RECT 5.855 3.075 6.145 3.13 ;
        RECT 6.815 3.075 7.105 3.13 ;
        RECT 9.215 3.075 10.465 3.115 ;
        RECT 14.015 3.075 14.305 3.13 ;
        RECT 9.215 4.43 9.505 4.75 ;
        RECT 10.175 4.43 10.465 5.025 ;
        RECT 3.455 4.485 4.705 4.695 ;
        RECT 4.895 4.485 8.545 4.695 ;
        RECT 14.015 4.485 14.495 4.695 ;
        RECT 3.455 4.695 3.745 5.025 ;
        RECT 6.335 4.97 6.625 5.025 ;
        RECT 7.295 4.97 7.585 5.025 ;
        RECT 4.415 4.985 4.705 6.355 ;
        RECT 5.375 4.985 5.665 5.025 ;
        RECT 1.055 5.025 3.745 5.235 ;
        RECT 5.375 5.025 6.625 5.235 ;
        RECT 7.295 5.025 10.465 5.235 ;
        RECT 10.655 5.025 14.305 5.235 ;
        RECT 3.455 5.235 3.745 6.355 ;
        RECT 5.375 5.235 5.665 6.355 ;
        RECT 6.335 5.235 6.625 5.29 ;
        RECT 7.295 5.235 7.585 5.29 ;
        RECT 14.015 5.235 14.305 5.83 ;
        RECT 13.055 5.51 13.345 5.565 ;
        RECT 9.215 5.525 10.465 5.565 ;
        RECT 8.735 5.565 11.425 5.775 ;
        RECT 12.575 5.565 13.345 5.775 ;
        RECT 8.735 5.775 9.025 6.105 ;
        RECT 9.215 5.775 10.465 5.815 ;
        RECT 12.575 5.775 12.865 7.34 ;
        RECT 13.055 5.775 13.345 5.83 ;
        RECT 14.495 5.775 14.785 6.105 ;
        RECT 9.215 6.05 9.505 6.37 ;
        RECT 10.175 6.05 10.465 6.105 ;
        RECT 6.335 6.065 7.585 6.105 ;
        RECT 13.055 6.065 14.305 6.105 ;
        RECT 6.335 6.105 9.025 6.315 ;
        RECT 10.175 6.105 10.945 6.315 ;
        RECT 13.055 6.105 14.785 6.315 ;
        RECT 6.335 6.315 7.585 6.355 ;
        RECT 10.175 6.315 10.465 6.645 ;
        RECT 13.055 6.315 14.305 6.355 ;
        RECT 3.455 6.605 5.665 6.645 ;
        RECT 1.055 6.645 1.345 7.34 ;
        RECT 2.015 6.645 5.665 6.855 ;
        RECT 5.855 6.645 10.465 6.855 ;
        RECT 3.455 6.855 5.665 6.895 ;
      LAYER Metal2 ;
        RECT 1.1 0.665 1.3 6.895 ;
        RECT 2.06 0.665 2.26 6.895 ;
        RECT 5.9 0.665 6.1 3.115 ;
        RECT 8.78 0.665 8.98 5.815 ;
        RECT 9.74 0.665 9.94 2.035 ;
        RECT 14.06 0.665 14.26 4.735 ;
        RECT 3.5 1.205 5.62 1.495 ;
        RECT 10.22 1.205 10.42 3.115 ;
        RECT 11.18 1.205 11.38 2.285 ;
        RECT 13.1 1.205 13.3 5.815 ;
        RECT 5.42 1.495 5.62 3.365 ;
        RECT 10.7 1.745 10.9 6.355 ;
        RECT 4.46 2.285 4.66 4.985 ;
        RECT 6.38 2.285 7.54 2.575 ;
        RECT 7.82 2.285 8.02 5.275 ;
        RECT 8.3 2.285 8.5 4.735 ;
        RECT 11.18 2.285 11.86 2.575 ;
        RECT 6.38 2.575 6.58 3.365 ;
        RECT 11.18 2.575 11.38 5.815 ;
        RECT 4.94 2.825 5.14 4.735 ;
        RECT 9.26 2.825 9.46 6.355 ;
        RECT 14.54 2.825 14.74 4.985 ;
        RECT 5.42 3.365 6.58 3.655 ;
        RECT 4.46 4.985 5.62 5.275 ;
        RECT 14.06 4.985 14.74 5.275 ;
        RECT 4.46 6.065 4.66 6.605 ;
        RECT 4.46 6.605 6.1 6.895 ;
  END
END apstep_lsupen_1

END LIBRARY
