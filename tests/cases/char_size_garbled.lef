# icvara_inv_1 whose SIZE line lacks its BY
VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO icvara_inv_1
  CLASS CORE ;
  FOREIGN icvara_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 7.560 ;
  SYMMETRY X Y ;
  SITE icvara_dh ;
END icvara_inv_1
END LIBRARY
