* TICAB normal-mode controls

* Code 32 with the loop closed, each control line through a gate-like 2 kOhm
.subckt ticab_normal trim0 trim1 trim2 trim3 trim4 trim5 cal comp_off search strobe pd dvdd vss
rtrim0 trim0 vss 2k
rtrim1 trim1 vss 2k
rtrim2 trim2 vss 2k
rtrim3 trim3 vss 2k
rtrim4 trim4 vss 2k
rtrim5 trim5 dvdd 2k
rcal cal vss 2k
rcomp_off comp_off vss 2k
rsearch search vss 2k
rstrobe strobe vss 2k
rpd pd vss 2k
.ends ticab_normal
