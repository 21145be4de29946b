# LEF abstract of apstep_ls_cc6t, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_ls_cc6t
  CLASS BLOCK ;
  FOREIGN apstep_ls_cc6t 0 0 ;
  ORIGIN 0 0 ;
  SIZE 80 BY 18 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 31.855 0 32.145 2.645 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 47.855 15.355 48.145 18 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.855 80 9.145 ;
    END
  END VDD
  PIN IOVDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 0 15.855 80 17.145 ;
    END
  END IOVDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0 0.355 80 1.645 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 32.855 2.855 33.145 3.645 ;
        RECT 33.855 2.855 34.145 3.645 ;
        RECT 31.855 3.855 34.145 4.145 ;
        RECT 32.855 4.855 33.145 6.645 ;
        RECT 33.855 4.855 34.145 6.355 ;
        RECT 33.855 6.355 40.145 6.645 ;
        RECT 31.855 6.855 36.145 7.145 ;
        RECT 35.855 9.855 38.145 10.145 ;
        RECT 39.855 9.855 42.145 10.145 ;
        RECT 35.855 10.145 36.145 13.145 ;
        RECT 37.855 10.145 38.145 10.355 ;
        RECT 39.855 10.145 40.145 10.355 ;
        RECT 41.855 10.145 42.145 13.145 ;
        RECT 36.855 10.355 37.145 13.145 ;
        RECT 37.855 10.355 40.145 10.645 ;
        RECT 40.855 10.355 41.145 13.145 ;
        RECT 37.855 10.645 38.145 13.145 ;
        RECT 39.855 10.645 40.145 13.145 ;
        RECT 35.855 13.855 38.145 14.145 ;
        RECT 39.855 13.855 42.145 14.145 ;
        RECT 35.855 14.355 36.145 15.145 ;
        RECT 36.855 14.355 37.145 14.855 ;
        RECT 38.855 14.355 40.145 14.645 ;
        RECT 40.855 14.355 41.145 14.855 ;
        RECT 39.855 14.645 40.145 15.145 ;
        RECT 36.855 14.855 39.645 15.145 ;
        RECT 40.855 14.855 48.145 15.145 ;
        RECT 39.355 15.145 39.645 15.355 ;
        RECT 39.355 15.355 40.145 15.645 ;
        RECT 39.855 15.645 40.145 15.855 ;
        RECT 35.855 15.855 39.645 16.145 ;
        RECT 39.855 15.855 41.145 16.145 ;
        RECT 35.855 16.355 41.645 16.645 ;
      LAYER Metal2 ;
        RECT 32.855 1.355 33.145 3.145 ;
        RECT 37.855 1.355 38.145 10.645 ;
        RECT 31.855 2.645 32.145 7.145 ;
        RECT 33.855 3.355 34.145 5.145 ;
        RECT 32.855 6.355 33.145 8.145 ;
        RECT 39.855 6.355 40.145 14.145 ;
        RECT 35.855 6.855 36.145 14.145 ;
        RECT 36.855 12.855 37.145 14.645 ;
        RECT 40.855 12.855 41.145 15.855 ;
        RECT 38.855 14.355 39.145 16.145 ;
        RECT 35.855 14.855 36.145 16.645 ;
        RECT 47.855 14.855 48.145 15.355 ;
        RECT 39.355 15.855 41.145 16.145 ;
  END
END apstep_ls_cc6t

END LIBRARY
