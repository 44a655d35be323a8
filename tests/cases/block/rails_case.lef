# Cell sizes for the rail budget tests

VERSION 5.7 ;

MACRO upclat_buf_1
  CLASS CORE ;
  SIZE 5 BY 10.08 ;
END upclat_buf_1

MACRO upclat_latch_1
  CLASS CORE ;
  SIZE 10 BY 10.08 ;
END upclat_latch_1

MACRO upclat_tail_1
  CLASS CORE ;
  SIZE 5 BY 10.08 ;
END upclat_tail_1

MACRO upclat_spacer_1
  CLASS CORE SPACER ;
  SIZE 15 BY 10.08 ;
END upclat_spacer_1

END LIBRARY
