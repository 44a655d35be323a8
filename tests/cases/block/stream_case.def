VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN stream_case ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 960 10080 ) ;
COMPONENTS 2 ;
    - spacer_left upclat_spacer_1 + PLACED ( 0 0 ) N ;
    - spacer_right upclat_spacer_1 + PLACED ( 480 0 ) N ;
END COMPONENTS
PINS 1 ;
    - VBN + NET VBN + DIRECTION INOUT + USE SIGNAL
      + PORT
        + LAYER Metal3 ( -100 -100 ) ( 100 100 )
        + PLACED ( 480 5040 ) N ;
END PINS
NETS 1 ;
    - VBN ( PIN VBN ) ( spacer_left VBN ) ( spacer_right VBN )
      + ROUTED Metal3 ( 240 5040 ) ( 720 5040 ) ;
END NETS
END DESIGN
