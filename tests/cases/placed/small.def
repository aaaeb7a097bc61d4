VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 9600 10920 ) ;
COMPONENTS 4 ;
    - u1 keel_hv_inv_1 + PLACED ( 960 0 ) N ;
    - u2 keel_hv_nand3_1
      + PLACED ( 2400 0 ) N ;
    - tap0 keel_hv_tap_1 + FIXED ( 0 0 ) N ;
    - u3 keel_hv_inv_1 + PLACED ( 0 5460 ) FS ;
END COMPONENTS
END DESIGN
