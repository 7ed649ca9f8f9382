* warden-strip channel: wiring only
.subckt channel IN OUT VREF IBCSA IBSH IBBUF IBINJ HOLD EN RD TP TPEN TPC4 TPC3 TPC2 TPC1 TPC0
+ TC4 TC3 TC2 TC1 TC0 VDD VSS
xcsa IN CSAOUT IPZ VINR IBCSA VDD VSS csa
xtcdac TC4 TC3 TC2 TC1 TC0 IBSH ITC IFIX VDD VSS tcdac
xshaper IPZ VINR VREF ITC IFIX SHOUT VDD VSS shaper
xhold SHOUT VH HOLD VDD VSS hold
xoutbuf VH OUT EN RD IBBUF VDD VSS outbuf
xinjector TPC4 TPC3 TPC2 TPC1 TPC0 TP TPEN IBINJ IN VDD VSS injector

* estimated wire loads between blocks
xcw_ipz IPZ VSS cparasitic c=20f
xcw_vinr VINR VSS cparasitic c=10f
xcw_shout SHOUT VSS cparasitic c=15f
xcw_vh VH VSS cparasitic c=10f
xcw_itc ITC VSS cparasitic c=10f
xcw_ifix IFIX VSS cparasitic c=10f
.ends channel
