VERSION 5.8 ;
DESIGN icvara_biasring ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 1000 ;
COMPONENTS 1 ;
  - stage0 icvara_inv_1 + PLACED ( 0 0 ) N
END DESIGN
