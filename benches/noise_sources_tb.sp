* Ring phase-noise bench, one stage held at points through the cycle (filled in by benches/noise.sh)
.include @HEADER@
.include @NETLIST@
.param band_code=@BAND@
.param vinp_dc=0 vinn_dc=0 vauxp_dc=0 vauxn_dc=0 voutp_dc=0 voutn_dc=0

* supply, band code and the cycle's mean tail and tune lines
Vdd vdd 0 'vdd'
Vband0 band0 0 'vdd*(band_code-2*floor(band_code/2))'
Vband1 band1 0 'vdd*(floor(band_code/2)-2*floor(band_code/4))'
Vband2 band2 0 'vdd*floor(band_code/4)'
Vtune vtune 0 @VTUNE@
Vtail vtail 0 @VTAIL@

* inputs at the point's voltages
Vinp inp 0 dc 'vinp_dc' ac 1
Vinn inn 0 'vinn_dc'
Vauxp auxp 0 'vauxp_dc'
Vauxn auxn 0 'vauxn_dc'

* outputs held, their currents read through 1 ohm
Voutp outp 0 'voutp_dc'
Voutn outn 0 'voutn_dc'
Hsense_p sense_p 0 Voutp 1
Hsense_n sense_n 0 Voutn 1

Xcell vdd 0 inp inn auxp auxn outp outn vtune vtail band0 band1 band2 ring_cell

.options klu=0
.control
set wr_singlescale
set wr_vecnames
@POINTS@
quit
.endc
.end
