VERSION 5.8 ;
MACRO efs_rc_coupled
  CLASS CORE ;
  SIZE 1.92 BY 7.56 ;
END efs_rc_coupled
END LIBRARY
