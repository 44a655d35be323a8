VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN rails_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 40000 10080 ) ;
VIAS 1 ;
    - via3_case + VIARULE via3Array + CUTSIZE 190 190  + LAYERS Metal3 Via3 Metal4  + CUTSPACING 290 290  + ENCLOSURE 50 165 185 50  + ROWCOL 2 4  ;
END VIAS
COMPONENTS 4 ;
    - buffer upclat_buf_1 + PLACED ( 0 0 ) N ;
    - latch upclat_latch_1 + PLACED ( 5000 0 ) N ;
    - tail upclat_tail_1 + PLACED ( 20000 0 ) N ;
    - spacer upclat_spacer_1 + SOURCE DIST + PLACED ( 25000 0 ) N ;
END COMPONENTS
SPECIALNETS 2 ;
    - VDD ( * VDD ) + USE POWER
      + ROUTED Metal4 2000 + SHAPE STRIPE ( 30000 -500 ) ( 30000 10580 )
      NEW Metal3 1000 + SHAPE FOLLOWPIN ( 0 10080 ) ( 40000 10080 )
      NEW Metal3 0 + SHAPE STRIPE ( 30000 10080 ) via3_case ;
    - VSS ( * VSS ) + USE GROUND
      + ROUTED Metal4 2000 + SHAPE STRIPE ( 10000 -500 ) ( 10000 10580 )
      NEW Metal4 2000 + SHAPE STRIPE ( 35000 -500 ) ( 35000 10580 )
      NEW Metal3 1000 + SHAPE FOLLOWPIN ( 0 0 ) ( 40000 0 )
      NEW Metal3 0 + SHAPE STRIPE ( 10000 0 ) via3_case
      NEW Metal3 0 + SHAPE STRIPE ( 35000 0 ) via3_case ;
END SPECIALNETS
END DESIGN
