* ota-dead: a stand-in for the OTA with its output held at vss, for the enable bench's own test
.subckt ota vdd vss inp inn out en
rdead out vss 1k
.ends
