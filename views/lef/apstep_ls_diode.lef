# LEF abstract of apstep_ls_diode, written by apstep-views from the cell's symbolic source.
# Regenerate with `make views`; do not edit.
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO apstep_ls_diode
  CLASS BLOCK ;
  FOREIGN apstep_ls_diode 0 0 ;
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
        RECT 33.855 6.355 35.145 6.645 ;
        RECT 31.855 6.855 34.145 7.145 ;
        RECT 31.855 9.855 37.145 10.145 ;
        RECT 31.855 10.145 32.145 13.145 ;
        RECT 33.855 10.145 34.145 10.355 ;
        RECT 36.855 10.145 37.145 10.355 ;
        RECT 32.855 10.355 33.145 13.355 ;
        RECT 33.855 10.355 35.145 10.645 ;
        RECT 35.855 10.355 36.145 13.145 ;
        RECT 36.855 10.355 38.145 10.645 ;
        RECT 38.855 10.355 39.145 10.855 ;
        RECT 33.855 10.645 34.145 13.145 ;
        RECT 34.855 10.645 35.145 13.145 ;
        RECT 36.855 10.645 37.145 13.145 ;
        RECT 37.855 10.645 38.145 11.145 ;
        RECT 38.855 10.855 48.145 11.145 ;
        RECT 47.855 11.145 48.145 12.145 ;
        RECT 41.855 11.355 42.145 14.855 ;
        RECT 42.855 11.355 43.145 14.145 ;
        RECT 43.855 11.355 45.145 11.645 ;
        RECT 45.855 11.355 46.145 12.145 ;
        RECT 46.855 11.355 47.145 12.145 ;
        RECT 48.855 11.355 49.145 12.355 ;
        RECT 49.855 11.355 51.145 11.645 ;
        RECT 51.855 11.355 52.145 14.145 ;
        RECT 52.855 11.355 53.145 14.855 ;
        RECT 43.855 11.645 44.145 14.855 ;
        RECT 44.855 11.645 45.145 12.145 ;
        RECT 49.855 11.645 50.145 12.145 ;
        RECT 50.855 11.645 51.145 14.855 ;
        RECT 37.855 11.855 41.645 12.145 ;
        RECT 37.855 12.145 38.145 13.355 ;
        RECT 46.355 12.355 49.145 12.645 ;
        RECT 46.355 12.645 46.645 12.855 ;
        RECT 44.855 12.855 46.645 13.145 ;
        RECT 46.855 12.855 50.145 13.145 ;
        RECT 32.855 13.355 38.145 13.645 ;
        RECT 31.855 13.855 34.145 14.145 ;
        RECT 34.855 13.855 37.145 14.145 ;
        RECT 41.855 14.855 44.145 15.145 ;
        RECT 50.855 14.855 53.145 15.145 ;
        RECT 41.855 16.355 53.145 16.645 ;
      LAYER Metal2 ;
        RECT 32.855 1.355 33.145 5.855 ;
        RECT 31.855 2.645 32.145 14.145 ;
        RECT 33.855 3.355 34.145 5.145 ;
        RECT 32.355 5.855 33.145 6.145 ;
        RECT 32.355 6.145 32.645 10.145 ;
        RECT 32.855 6.355 33.145 8.145 ;
        RECT 34.855 6.355 35.145 14.145 ;
        RECT 41.355 11.855 41.645 12.645 ;
        RECT 45.855 11.855 46.145 12.855 ;
        RECT 46.855 11.855 47.645 12.145 ;
        RECT 47.855 11.855 48.145 15.355 ;
        RECT 47.355 12.145 47.645 16.145 ;
        RECT 35.855 12.855 36.145 13.645 ;
        RECT 44.855 12.855 45.145 13.645 ;
        RECT 45.855 12.855 47.145 13.145 ;
        RECT 42.855 13.855 43.145 16.645 ;
        RECT 51.855 13.855 52.145 16.145 ;
      LAYER Metal3 ;
        RECT 41.355 11.855 46.145 12.145 ;
        RECT 35.855 12.855 45.145 13.145 ;
  END
END apstep_ls_diode

END LIBRARY
