# LEF abstract of apstep_ls_wilson, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_ls_wilson
  CLASS BLOCK ;
  FOREIGN apstep_ls_wilson 0 0 ;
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
        RECT 33.855 4.855 34.145 6.645 ;
        RECT 31.855 6.855 34.145 7.145 ;
        RECT 30.855 9.855 36.145 10.145 ;
        RECT 36.855 9.855 37.145 10.855 ;
        RECT 37.855 9.855 52.145 10.145 ;
        RECT 30.855 10.145 31.145 12.145 ;
        RECT 32.855 10.145 33.145 10.355 ;
        RECT 35.855 10.145 36.145 12.145 ;
        RECT 37.855 10.145 38.145 10.645 ;
        RECT 51.855 10.145 52.145 11.355 ;
        RECT 31.855 10.355 32.145 12.355 ;
        RECT 32.855 10.355 34.145 10.645 ;
        RECT 34.855 10.355 35.145 12.145 ;
        RECT 38.855 10.355 39.145 10.855 ;
        RECT 39.855 10.355 40.145 13.145 ;
        RECT 40.855 10.355 41.145 13.355 ;
        RECT 45.355 10.355 50.145 10.645 ;
        RECT 53.355 10.355 56.145 10.645 ;
        RECT 32.855 10.645 33.145 12.145 ;
        RECT 33.855 10.645 34.145 12.145 ;
        RECT 45.355 10.645 45.645 10.855 ;
        RECT 49.855 10.645 50.145 10.855 ;
        RECT 53.355 10.645 53.645 10.855 ;
        RECT 55.855 10.645 56.145 11.645 ;
        RECT 36.855 10.855 39.145 11.145 ;
        RECT 42.855 10.855 45.645 11.145 ;
        RECT 45.855 10.855 49.145 11.145 ;
        RECT 49.855 10.855 51.145 11.145 ;
        RECT 52.855 10.855 53.645 11.145 ;
        RECT 53.855 10.855 55.145 11.145 ;
        RECT 38.855 11.145 39.145 12.355 ;
        RECT 42.855 11.145 43.145 14.145 ;
        RECT 44.855 11.145 45.145 14.145 ;
        RECT 45.855 11.145 46.145 14.145 ;
        RECT 48.855 11.145 49.145 11.355 ;
        RECT 49.855 11.145 50.145 11.645 ;
        RECT 50.855 11.145 51.145 11.645 ;
        RECT 52.855 11.145 53.145 11.645 ;
        RECT 53.855 11.145 54.145 11.645 ;
        RECT 54.855 11.145 55.145 11.645 ;
        RECT 36.855 11.355 38.645 11.645 ;
        RECT 43.855 11.355 44.145 14.355 ;
        RECT 46.855 11.355 47.145 14.355 ;
        RECT 47.855 11.355 49.145 11.645 ;
        RECT 51.855 11.355 52.645 11.645 ;
        RECT 47.855 11.645 48.145 12.855 ;
        RECT 52.355 11.645 52.645 11.855 ;
        RECT 49.855 11.855 53.145 12.145 ;
        RECT 49.855 12.145 50.145 12.355 ;
        RECT 52.855 12.145 53.145 12.355 ;
        RECT 31.855 12.355 39.145 12.645 ;
        RECT 48.855 12.355 50.145 12.645 ;
        RECT 50.855 12.355 52.145 12.645 ;
        RECT 52.855 12.355 54.145 12.645 ;
        RECT 54.855 12.355 56.145 12.645 ;
        RECT 38.855 12.645 39.145 13.355 ;
        RECT 50.855 12.645 51.145 12.855 ;
        RECT 30.855 12.855 33.145 13.145 ;
        RECT 33.855 12.855 38.145 13.145 ;
        RECT 47.855 12.855 51.145 13.145 ;
        RECT 47.855 13.145 48.145 14.145 ;
        RECT 38.855 13.355 41.145 13.645 ;
        RECT 33.855 13.855 41.145 14.145 ;
        RECT 43.855 14.355 55.145 14.645 ;
        RECT 43.855 14.645 44.145 14.855 ;
        RECT 42.855 14.855 45.145 15.145 ;
        RECT 45.855 14.855 53.145 15.145 ;
        RECT 45.855 15.145 46.145 15.355 ;
        RECT 34.855 15.355 46.145 15.645 ;
        RECT 42.855 16.355 56.145 16.645 ;
      LAYER Metal2 ;
        RECT 32.855 1.355 33.145 3.145 ;
        RECT 36.855 1.355 37.145 10.145 ;
        RECT 31.855 2.645 32.145 13.145 ;
        RECT 33.855 3.355 34.145 14.145 ;
        RECT 32.855 6.355 33.145 8.145 ;
        RECT 37.855 10.355 38.145 13.145 ;
        RECT 38.355 11.355 40.145 11.645 ;
        RECT 45.855 11.355 46.145 12.145 ;
        RECT 52.855 11.355 53.145 15.145 ;
        RECT 53.855 11.355 54.145 16.145 ;
        RECT 34.855 11.855 35.145 15.645 ;
        RECT 54.855 12.355 55.145 14.645 ;
        RECT 42.855 13.855 43.145 16.645 ;
        RECT 47.855 13.855 48.145 15.355 ;
      LAYER Metal3 ;
        RECT 39.855 11.355 46.145 11.645 ;
  END
END apstep_ls_wilson

END LIBRARY
