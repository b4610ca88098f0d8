VERSION 5.7 ;
MACRO twg_hdrsw_4
  CLASS CORE ;
  SITE twg_aon ;
END twg_hdrsw_4
END LIBRARY
