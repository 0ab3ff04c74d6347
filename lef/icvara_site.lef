# ============================================================================
#  icvara_site.lef : sites of the icvara cells and island ring
# ============================================================================
VERSION 5.7 ;
  BUSBITCHARS "[]" ;
  DIVIDERCHAR "/" ;

SITE icvara_dh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 7.56 ;
END icvara_dh

SITE icvara_sh
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.48 BY 3.78 ;
END icvara_sh

END LIBRARY
