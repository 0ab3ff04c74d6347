# ============================================================================
#  icvara_site.lef : double-height site of the icvara cells
# ============================================================================
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;

SITE icvara_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END icvara_dh

END LIBRARY
