# A LEF reduced to what the gates read (MACRO names): INV_X1 and DFF exist, nothing else.
VERSION 5.8 ;
MACRO kitedge_INV_X1
  CLASS CORE ;
END kitedge_INV_X1
MACRO kitedge_DFF
  CLASS CORE ;
END kitedge_DFF
END LIBRARY
