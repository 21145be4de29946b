# LEF abstract of apstep_ls_bodybias, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_ls_bodybias
  CLASS BLOCK ;
  FOREIGN apstep_ls_bodybias 0 0 ;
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
        RECT 39.855 2.355 40.145 2.855 ;
        RECT 40.855 2.355 41.145 3.355 ;
        RECT 42.855 2.355 43.145 2.855 ;
        RECT 43.855 2.355 44.145 3.355 ;
        RECT 45.855 2.355 46.145 3.145 ;
        RECT 46.855 2.355 47.145 3.355 ;
        RECT 32.855 2.855 33.145 3.645 ;
        RECT 33.855 2.855 34.145 3.645 ;
        RECT 36.855 2.855 40.145 3.145 ;
        RECT 42.355 2.855 43.145 3.145 ;
        RECT 42.355 3.145 42.645 3.855 ;
        RECT 39.855 3.355 41.145 3.645 ;
        RECT 42.855 3.355 44.145 3.645 ;
        RECT 45.855 3.355 47.145 3.645 ;
        RECT 45.855 3.645 46.145 3.855 ;
        RECT 31.855 3.855 34.145 4.145 ;
        RECT 42.355 3.855 46.145 4.145 ;
        RECT 32.855 4.855 33.145 5.645 ;
        RECT 33.855 4.855 34.145 5.645 ;
        RECT 35.855 4.855 37.145 5.145 ;
        RECT 31.855 5.855 36.145 6.145 ;
        RECT 27.855 9.855 33.145 10.145 ;
        RECT 35.855 9.855 38.145 10.145 ;
        RECT 39.855 9.855 47.145 10.145 ;
        RECT 47.855 9.855 48.145 10.645 ;
        RECT 27.855 10.145 28.145 12.145 ;
        RECT 29.855 10.145 30.145 12.145 ;
        RECT 32.855 10.145 33.145 12.145 ;
        RECT 35.855 10.145 36.145 10.355 ;
        RECT 37.855 10.145 38.145 10.355 ;
        RECT 39.855 10.145 40.145 10.355 ;
        RECT 43.855 10.145 44.145 12.145 ;
        RECT 46.855 10.145 47.145 10.645 ;
        RECT 28.855 10.355 29.145 12.145 ;
        RECT 31.855 10.355 32.145 12.355 ;
        RECT 33.855 10.355 36.145 10.645 ;
        RECT 36.855 10.355 37.145 12.145 ;
        RECT 37.855 10.355 40.145 10.645 ;
        RECT 40.855 10.355 41.145 11.855 ;
        RECT 44.855 10.355 45.145 12.145 ;
        RECT 33.855 10.645 34.145 12.355 ;
        RECT 35.855 10.645 36.145 12.145 ;
        RECT 37.855 10.645 38.145 12.145 ;
        RECT 39.855 10.645 40.145 12.145 ;
        RECT 46.855 11.355 48.145 11.645 ;
        RECT 40.855 11.855 43.645 12.145 ;
        RECT 43.355 12.145 43.645 12.355 ;
        RECT 31.855 12.355 34.145 12.645 ;
        RECT 43.355 12.355 44.145 12.645 ;
        RECT 43.855 12.645 44.145 12.855 ;
        RECT 27.855 12.855 31.645 13.145 ;
        RECT 31.855 12.855 34.145 13.145 ;
        RECT 35.855 12.855 43.645 13.145 ;
        RECT 43.855 12.855 45.145 13.145 ;
        RECT 31.355 13.145 31.645 13.355 ;
        RECT 43.855 13.145 44.145 15.855 ;
        RECT 31.355 13.355 33.645 13.645 ;
        RECT 33.355 13.645 33.645 14.855 ;
        RECT 27.855 13.855 32.145 14.145 ;
        RECT 33.855 13.855 34.145 14.645 ;
        RECT 34.855 13.855 35.145 14.355 ;
        RECT 36.855 13.855 41.145 14.145 ;
        RECT 44.355 13.855 47.145 14.145 ;
        RECT 49.855 13.855 52.145 14.145 ;
        RECT 27.855 14.145 28.145 15.145 ;
        RECT 29.855 14.145 30.145 15.145 ;
        RECT 31.855 14.145 32.145 15.145 ;
        RECT 36.855 14.145 37.145 14.355 ;
        RECT 38.855 14.145 39.145 15.145 ;
        RECT 40.855 14.145 41.145 15.145 ;
        RECT 44.855 14.145 45.145 15.145 ;
        RECT 46.855 14.145 47.145 14.355 ;
        RECT 49.855 14.145 50.145 15.145 ;
        RECT 51.855 14.145 52.145 15.145 ;
        RECT 24.855 14.355 25.145 15.145 ;
        RECT 25.855 14.355 26.145 15.855 ;
        RECT 28.855 14.355 29.145 15.355 ;
        RECT 30.855 14.355 31.145 15.355 ;
        RECT 34.855 14.355 37.145 14.645 ;
        RECT 37.855 14.355 38.145 15.855 ;
        RECT 39.855 14.355 40.145 15.355 ;
        RECT 42.855 14.355 43.145 14.855 ;
        RECT 45.855 14.355 46.145 15.855 ;
        RECT 46.855 14.355 48.145 14.645 ;
        RECT 50.855 14.355 51.145 15.355 ;
        RECT 36.855 14.645 37.145 15.355 ;
        RECT 46.855 14.645 47.145 15.145 ;
        RECT 33.355 14.855 36.645 15.145 ;
        RECT 41.355 14.855 43.145 15.145 ;
        RECT 41.355 15.145 41.645 15.355 ;
        RECT 28.855 15.355 37.145 15.645 ;
        RECT 39.855 15.355 41.645 15.645 ;
        RECT 47.855 15.355 51.145 15.645 ;
        RECT 40.855 15.645 41.145 15.855 ;
        RECT 24.855 15.855 32.145 16.145 ;
        RECT 36.855 15.855 41.145 16.145 ;
        RECT 42.855 15.855 47.145 16.145 ;
        RECT 49.855 15.855 52.145 16.145 ;
        RECT 49.855 16.145 50.145 16.355 ;
        RECT 29.855 16.355 35.645 16.645 ;
        RECT 40.855 16.355 50.145 16.645 ;
      LAYER Metal2 ;
        RECT 32.855 1.355 33.145 3.145 ;
        RECT 45.855 1.355 46.145 10.145 ;
        RECT 31.855 2.645 32.145 6.145 ;
        RECT 36.855 2.855 37.145 5.145 ;
        RECT 39.855 2.855 40.145 3.645 ;
        RECT 33.855 3.355 34.145 13.145 ;
        RECT 40.355 3.355 40.645 8.145 ;
        RECT 42.855 3.355 43.145 4.145 ;
        RECT 32.855 5.355 33.145 8.145 ;
        RECT 35.855 5.855 36.145 13.145 ;
        RECT 47.855 10.355 48.145 14.645 ;
        RECT 43.355 11.355 43.645 13.145 ;
        RECT 46.855 11.355 47.145 12.145 ;
        RECT 28.855 11.855 29.145 16.145 ;
        RECT 36.855 11.855 37.145 14.645 ;
        RECT 44.855 11.855 45.145 15.145 ;
        RECT 44.355 13.855 44.645 14.355 ;
        RECT 33.855 14.355 34.145 16.145 ;
        RECT 42.855 14.355 44.645 14.645 ;
        RECT 24.855 14.855 25.145 16.145 ;
        RECT 29.855 14.855 30.145 16.645 ;
        RECT 36.355 14.855 36.645 15.645 ;
        RECT 40.855 14.855 41.145 16.645 ;
        RECT 47.855 14.855 48.145 15.355 ;
        RECT 49.855 14.855 50.145 16.145 ;
      LAYER Metal3 ;
        RECT 39.855 3.355 43.145 3.645 ;
        RECT 43.355 11.355 47.145 11.645 ;
        RECT 36.355 14.855 48.145 15.145 ;
  END
END apstep_ls_bodybias

END LIBRARY
