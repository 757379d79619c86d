VERSION 5.8 ;
DESIGN arasha_phases ;
COMPONENTS 8 ;
    - FILLER_0_0 kit__fill_1 + SOURCE DIST + PLACED ( 4140 5440 ) N ;
    - FILLER_0_1 kit__fill_1 + SOURCE DIST + PLACED ( 4600 5440 ) N ;
    - TAP_0 kit__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5060 5440 ) N ;
    - input1 kit__buf_2 + PLACED ( 6000 5440 ) N ;
    - output2 kit__buf_2 + PLACED ( 7000 5440 ) N ;
    - state\[0\]$_DFF_PN0_ kit__dfrtp_1 + PLACED ( 8000 5440 ) N ;
    - _10_ kit__inv_1 + PLACED ( 9000 5440 ) N ;
    - clkload0 kit__buf_2 + PLACED ( 9500 5440 ) N ;
END COMPONENTS
END DESIGN
