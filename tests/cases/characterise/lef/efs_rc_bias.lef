VERSION 5.8 ;
MACRO efs_rc_bias
  CLASS CORE ;
  SIZE 2.88 BY 7.56 ;
END efs_rc_bias
END LIBRARY
