VERSION 5.8 ;
MACRO efs_rc_and2
  CLASS CORE ;
  SIZE 2.4 BY 7.56 ;
END efs_rc_and2
END LIBRARY
