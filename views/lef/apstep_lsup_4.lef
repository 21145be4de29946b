# LEF abstract of apstep_lsup_4, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_lsup_4
  CLASS CORE ;
  FOREIGN apstep_lsup_4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.28 BY 7.56 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 2.54 0.665 2.74 6.355 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.415 1.245 16.705 2.535 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 17.28 4 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal2 ;
        RECT 13.1 1.205 13.3 6.355 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.28 0.22 ;
        RECT 0 7.34 17.28 7.78 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.055 0.22 1.345 0.97 ;
        RECT 2.975 0.22 3.265 1.245 ;
        RECT 13.535 0.22 13.825 1.245 ;
        RECT 16.415 0.22 16.705 0.915 ;
        RECT 2.015 0.65 2.305 0.97 ;
        RECT 3.455 0.665 6.625 0.955 ;
        RECT 14.015 0.665 16.225 0.955 ;
        RECT 9.215 0.705 13.345 0.915 ;
        RECT 9.215 0.915 9.505 2.035 ;
        RECT 11.135 0.915 11.425 1.51 ;
        RECT 12.095 1.19 12.385 1.245 ;
        RECT 1.055 1.205 2.305 1.245 ;
        RECT 3.455 1.205 3.745 1.245 ;
        RECT 4.415 1.205 4.705 3.115 ;
        RECT 5.375 1.205 5.665 3.115 ;
        RECT 6.335 1.205 6.625 2.865 ;
        RECT 10.175 1.205 10.465 1.785 ;
        RECT 14.015 1.205 14.305 1.245 ;
        RECT 14.975 1.205 15.265 2.035 ;
        RECT 15.935 1.205 16.225 2.035 ;
        RECT 1.055 1.245 2.785 1.455 ;
        RECT 2.975 1.245 3.745 1.455 ;
        RECT 12.095 1.245 12.865 1.455 ;
        RECT 13.535 1.245 14.305 1.455 ;
        RECT 1.055 1.455 2.305 1.495 ;
        RECT 3.455 1.455 3.745 3.115 ;
        RECT 12.095 1.455 12.385 1.51 ;
        RECT 12.575 1.455 12.865 2.325 ;
        RECT 14.015 1.455 14.305 1.785 ;
        RECT 1.055 1.495 1.345 1.745 ;
        RECT 1.055 1.745 2.305 2.035 ;
        RECT 11.135 1.745 12.385 1.785 ;
        RECT 10.175 1.785 12.385 1.995 ;
        RECT 13.535 1.785 14.305 1.995 ;
        RECT 10.175 1.995 10.465 2.035 ;
        RECT 11.135 1.995 12.385 2.035 ;
        RECT 13.535 1.995 13.825 2.865 ;
        RECT 14.015 1.995 14.305 2.035 ;
        RECT 1.055 2.285 1.345 3.56 ;
        RECT 2.015 2.285 2.305 2.865 ;
        RECT 9.215 2.285 10.465 2.325 ;
        RECT 14.015 2.285 15.265 2.575 ;
        RECT 6.815 2.325 12.865 2.535 ;
        RECT 15.455 2.325 16.415 2.535 ;
        RECT 9.215 2.535 10.465 2.575 ;
        RECT 14.015 2.81 14.305 2.865 ;
        RECT 14.975 2.81 15.265 2.865 ;
        RECT 9.215 2.825 10.945 2.865 ;
        RECT 2.015 2.865 3.265 3.075 ;
        RECT 6.335 2.865 9.025 3.075 ;
        RECT 9.215 2.865 13.345 3.075 ;
        RECT 13.535 2.865 14.305 3.075 ;
        RECT 14.975 2.865 15.745 3.075 ;
        RECT 2.015 3.075 2.305 3.115 ;
        RECT 6.335 3.075 6.625 3.115 ;
        RECT 9.215 3.075 10.945 3.115 ;
        RECT 14.015 3.075 14.305 3.13 ;
        RECT 14.975 3.075 15.265 3.13 ;
        RECT 3.455 4.445 3.745 7.34 ;
        RECT 4.415 4.445 4.705 5.815 ;
        RECT 5.375 4.445 5.665 7.34 ;
        RECT 6.335 4.445 6.625 5.815 ;
        RECT 7.295 4.445 7.585 7.34 ;
        RECT 9.215 4.445 9.505 5.815 ;
        RECT 10.175 4.445 10.465 5.815 ;
        RECT 11.135 4.445 11.425 5.565 ;
        RECT 12.575 4.485 15.745 4.695 ;
        RECT 11.615 5.025 15.265 5.235 ;
        RECT 14.975 5.235 15.265 6.355 ;
        RECT 14.015 5.525 14.305 6.105 ;
        RECT 15.935 5.525 16.225 6.105 ;
        RECT 11.135 5.565 13.345 5.775 ;
        RECT 11.135 5.775 11.425 5.815 ;
        RECT 3.935 6.05 4.225 6.105 ;
        RECT 4.895 6.05 5.185 6.105 ;
        RECT 5.855 6.05 6.145 6.105 ;
        RECT 6.815 6.05 7.105 6.105 ;
        RECT 9.215 6.065 11.425 6.105 ;
        RECT 3.935 6.105 5.185 6.315 ;
        RECT 5.855 6.105 7.105 6.315 ;
        RECT 8.735 6.105 13.345 6.315 ;
        RECT 13.535 6.105 14.305 6.315 ;
        RECT 15.935 6.105 16.705 6.315 ;
        RECT 3.935 6.315 4.225 6.855 ;
        RECT 4.895 6.315 5.185 6.37 ;
        RECT 5.855 6.315 6.145 6.37 ;
        RECT 6.815 6.315 7.105 6.37 ;
        RECT 9.215 6.315 11.425 6.355 ;
        RECT 13.055 6.315 13.345 6.855 ;
        RECT 13.535 6.315 13.825 7.34 ;
        RECT 14.015 6.315 14.305 6.355 ;
        RECT 15.935 6.315 16.225 6.355 ;
        RECT 16.415 6.315 16.705 7.34 ;
        RECT 14.015 6.605 16.225 6.895 ;
      LAYER Metal2 ;
        RECT 2.06 0.665 2.26 2.575 ;
        RECT 2.74 0.665 3.7 0.955 ;
        RECT 13.1 0.665 13.3 1.205 ;
        RECT 14.06 0.665 14.26 6.605 ;
        RECT 16.46 0.665 16.66 1.205 ;
        RECT 15.98 1.205 16.66 1.495 ;
        RECT 8.78 1.745 10.42 2.035 ;
        RECT 15.02 1.745 15.22 2.285 ;
        RECT 8.78 2.035 8.98 6.355 ;
        RECT 4.46 2.285 6.58 2.575 ;
        RECT 6.86 2.285 7.06 4.445 ;
        RECT 12.62 2.285 12.82 4.735 ;
        RECT 15.02 2.285 15.7 2.575 ;
        RECT 4.46 2.575 4.66 4.735 ;
        RECT 15.02 2.575 15.22 5.275 ;
        RECT 3.02 2.825 3.22 6.065 ;
        RECT 3.5 2.825 3.7 4.735 ;
        RECT 5.42 2.825 5.62 4.735 ;
        RECT 9.26 2.825 9.46 4.735 ;
        RECT 15.5 2.825 15.7 4.735 ;
        RECT 6.38 4.445 7.06 4.735 ;
        RECT 10.22 4.985 11.86 5.275 ;
        RECT 3.02 6.065 6.1 6.355 ;
        RECT 2.54 6.355 2.74 6.605 ;
        RECT 2.54 6.605 4.18 6.895 ;
        RECT 13.1 6.605 14.26 6.895 ;
  END
END apstep_lsup_4

END LIBRARY
