# LEF with garbled SIZE statements for the area tests
VERSION 5.6 ;
MACRO NAND2xp5_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 0.216 BY ;
  SITE asap7sc7p5t ;
END NAND2xp5_ASAP7_75t_R

MACRO INVx1_ASAP7_75t_R
  CLASS CORE ;
  ORIGIN 0 0 ;
  SITE asap7sc7p5t ;
END INVx1_ASAP7_75t_R

MACRO NOR2xp33_ASAP7_75t_R
  CLASS CORE ;
  SIZE 0.216 BY 0.27x ;
END NOR2xp33_ASAP7_75t_R

MACRO BUFx2_ASAP7_75t_R
  CLASS CORE ;
  SIZE 0.216 BY 0.27 ;

END LIBRARY
