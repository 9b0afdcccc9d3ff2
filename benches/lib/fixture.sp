* Whole-filter fixture

* Feed the rail through the package resistance
Rsupply vsup rail 0.5

* Meter the filter and its controller
Vmeter rail vdd 0

* Feed the bias current
* Take the receiver's mirror from the rail after the package resistance but ahead of the
* meter, so that it sees the filter's own supply while the metered current stays the filter's.
xibias ibias rail 0 ibias_source

* Feed the analog ground from the deck's agsrc
Rag agsrc ag 100

* Drive the clock, 5 MHz with 2 ns edges
Vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 98n 200n)
Rclk clksrc clk 50

* Feed the input
Rin vinsrc vin 1k

* Release the controller from reset
Vrst rstsrc 0 pwl(0 0 300n 0 302n {vdd})
Rrst rstsrc rst_n 50
xctl clk rst_n test1 test0 frz1 frz2 sel1 sel2 step vdd 0 controller

* Place the filter
xdut vin ag clk ibias frz1 frz2 sel1 sel2 step vout tbus vdd 0 auctra

* Copy the filter's phases onto the ADC's gates
* The analog top does not bring its phases out, and the ADC samples at the falling edge of P2,
* so these bench sources sense the phase lines inside the filter. They draw no current from
* those lines, as the ADC's own clock buffers would not load the filter's clock generator.
Eadc_p2 adc_p2 0 xdut.p2 0 1
Eadc_p2b adc_p2b 0 xdut.p2b 0 1
Eadc_p1 adc_p1 0 xdut.p1 0 1
Eadc_p1b adc_p1b 0 xdut.p1b 0 1

* Sample VOUT onto the ADC capacitor in P2
* Use lvt devices. A regular-threshold gate of the same size has 15 kOhm at 0.9 V at ss_cold,
* where this one stays under 0.8 kOhm from 0.4 to 1.4 V, a 1.6 ns time constant with 2 pF.
* Tie the wells to the rail ahead of the meter, since the ADC is not part of the filter.
xadc_sample_n vout adc_p2 adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_sample_p vout adc_p2b adc_top rail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcadc adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* Reset the ADC capacitor to AG in P1
* Take AG from the bench source, not the filter's pin, so the reset charge does not move the filter's ground.
xadc_reset_n agsrc adc_p1 adc_top 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xadc_reset_p agsrc adc_p1b adc_top rail sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Load the bus pad
xcbus tbus 0 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
