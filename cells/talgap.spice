.subckt talgap VDDA VDDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF

* CONTROL LEVEL SHIFTERS
XLSPD VDDA VDDD VSS PD PDH PDL talgap_ls
XLS4 VDDA VDDD VSS TRIM4 T4H T4L talgap_ls
XLS3 VDDA VDDD VSS TRIM3 T3H T3L talgap_ls
XLS2 VDDA VDDD VSS TRIM2 T2H T2L talgap_ls
XLS1 VDDA VDDD VSS TRIM1 T1H T1L talgap_ls
XLS0 VDDA VDDD VSS TRIM0 T0H T0L talgap_ls

* REFERENCE
XSTART VDDA VSS PDH NBIAS KICK talgap_startup
XCORE VDDA VSS PDH PDL KICK NBIAS PBIAS VBE talgap_core
XLADDER VDDA VSS PDH PDL PBIAS LADP talgap_ladder
XTRIM VDDA VSS LADP T4H T3H T2H T1H T0H T4L T3L T2L T1L T0L ITRIM talgap_trim
XFOLLOW VDDA VSS PDH PDL PBIAS NBIAS ITRIM VBE VREF talgap_follower
XPD VDDA VSS PDH PDL NBIAS PBIAS LADP KICK VBE VREF talgap_pd

* ROUTING BETWEEN BLOCKS
XWPDH PDH VSS cparasitic c=20f
XWPDL PDL VSS cparasitic c=20f
XWPBIAS PBIAS VSS cparasitic c=10f
XWNBIAS NBIAS VSS cparasitic c=10f
XWLADP LADP VSS cparasitic c=10f
XWVBE VBE VSS cparasitic c=10f
XWITRIM ITRIM VSS cparasitic c=5f
XWVREF VREF VSS cparasitic c=20f
.ends talgap
