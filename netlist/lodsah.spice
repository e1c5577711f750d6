* LODSAH sample-and-hold
.subckt lodsah inp inn outp outn phi1 phi2 vdd vss

* clock phases
xclocks phi1 phi2 phi1e phi1e_n phi1d phi1d_n phi1s phi1s_n phi2s phi2s_n vdd vss clock_driver

* input switches, opened by phi1d after the top plates
xinput_p inp bottom_p phi1d phi1d_n vdd vss bootstrap_switch
xinput_n inn bottom_n phi1d phi1d_n vdd vss bootstrap_switch

* sampling capacitors and top-plate switches
xcaps top_p bottom_p top_n bottom_n outp outn vss sample_caps
xtop top_p top_n vcmi phi1e phi1e_n vdd vss top_switches

* flip switches, OTA side as source
xflip_p outp bottom_p phi2s phi2s_n vdd vss output_switch
xflip_n outn bottom_n phi2s phi2s_n vdd vss output_switch

* output short while sampling
xshort outp outn phi1s phi1s_n vdd vss output_switch

* OTA, top_p on the inverting input so that Cs+ feeds outp back negatively
xota top_n top_p outp outn cmfb vcmi vocm vcbias vdd vss ota_core

* common-mode feedback
xcmfb outp outn cmfb vocm vcbias phi1s phi1s_n phi2s phi2s_n vdd vss cmfb
.ends lodsah
