VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN sar_seq ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 191320 191320 ) ;
ROW ROW_0 CoreSite 17760 18900 N DO 325 BY 1 STEP 480 0 ;
