* ota-floating: a stand-in for the OTA with its output floating (1 GOhm leak only), for the enable bench's own test
.subckt ota vdd vss inp inn out en
rleak out vss 1g
.ends
