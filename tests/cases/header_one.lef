VERSION 5.7 ;
MACRO twg_hdrsw_1
  CLASS CORE ;
  SIZE 4.800 BY 3.780 ;
  SITE twg_aon ;
END twg_hdrsw_1
END LIBRARY
