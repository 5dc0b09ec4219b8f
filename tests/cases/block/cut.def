VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN cut ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10080 ) ;
COMPONENTS 8 ;
    - add0 FA_X2 + PLACED ( 0 0 ) N ;
    - add1 FAI_X2 + PLACED ( 9600 0
