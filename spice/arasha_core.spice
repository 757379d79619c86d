* arasha_core: opamp, cmfb and bias, the drawn core
* cmp and cmn are the cmfb sense inputs, joined to outp and outn one level up
.subckt arasha_core inp inn outp outn cmp cmn eq en vcmi vbuf vdda vssa
xopamp inp inn outp outn eq vcmfb vbp vcasp vcasn vdda vssa arasha_opamp
xcmfb cmp cmn vcmo vcmfb vbp vdda vssa arasha_cmfb
xbias en vbp vcasp vcasn vbuf vcmi vcmo vdda vssa arasha_bias
.ends arasha_core
