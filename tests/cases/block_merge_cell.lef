# ======================================================================
# block_merge_cell.lef
# Test input: one-site cell for merge_gds.py
# ======================================================================
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
SITE test_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 2.380 ;
END test_site
MACRO test_cell
  CLASS CORE ;
  FOREIGN test_cell ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 2.380 ;
  SYMMETRY X Y ;
  SITE test_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.145 1.105 0.315 1.275 ;
    END
  END A
END test_cell
END LIBRARY
