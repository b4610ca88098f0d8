VERSION 5.7 ;
MACRO twg_hdrsw_4
  CLASS CORE ;
  SIZE 14.400 BY 3.780 ;
  SITE twg_aon ;
END twg_hdrsw_4
END LIBRARY
