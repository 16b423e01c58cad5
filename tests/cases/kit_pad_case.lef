VERSION 5.8 ;
MACRO nokit_pad_a
    CLASS PAD OUTPUT ;
    SIZE 80.000 BY 180.000 ;
    SITE sg13g2_ioSite ;
END nokit_pad_a
MACRO nokit_pad_two
    CLASS PAD OUTPUT ;
    SIZE 80.000 BY 180.000 ;
    SIZE 40.000 BY 180.000 ;
END nokit_pad_two
MACRO nokit_pad_garbled
    CLASS PAD OUTPUT ;
    SIZE eighty BY 180.000 ;
END nokit_pad_garbled
END LIBRARY
