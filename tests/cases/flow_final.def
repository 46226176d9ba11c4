VERSION 5.8 ;
DESIGN conv_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 83560 41780 ) ;
