Output noise of the compensated memory cell at zero input
* noise.py writes each included file into the run's folder before it runs the deck.

* kit, cell and clocked
.include noise_cells.spice

* supply, bias and load
Vdd vdd 0 {vdd}
Ib ib 0 20u
Vo o 0 0.6

* The clocks are those of the offset bench. With clocked = 0 phi1 stays high and the cell tracks.
Vphi phi1 0 PULSE({vdd} {vdd*(1-clocked)} 450n 100p 100p 549.9n 1u)

* cell at zero input
Iin 0 in DC 0 AC 1
X1 in o ib phi1 vdd 0 sicell

* The output is read through a first-order filter of 4 ns, the input time constant of a following
* cell, because an ideal ammeter would see noise up to the sources' own Nyquist frequency. The
* filter's controlled sources carry no noise, and v(read) is the sunk current in uA.
Fread read 0 Vo 1
Gread read 0 read 0 1u
Cread read 0 4f

* noise sources
.include noise_sources.spice

.options reltol=1e-4 method=gear

* analysis
.include noise_control.spice
.end
