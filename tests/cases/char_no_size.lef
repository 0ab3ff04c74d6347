# icvara_inv_1 whose macro has no SIZE line
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO icvara_inv_1
  CLASS CORE ;
  FOREIGN icvara_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE icvara_dh ;
END icvara_inv_1
END LIBRARY
