* Lecmono top level: second-order CT sigma-delta modulator with delayed RZ feedback
.subckt lecmono vdd vss inp inn vcm vrefp vrefn clk pd trim0 trim1 trim2 trim3 dout ready window_out

* power-down and bias
xpdinv pdb pd vdd vss sg13g2_inv_1
xbias vdd vss pd pdb nbias pbias ncomp bias_ok bias

* sequencer: the benches define it, as co-simulated RTL or as the synthesised kit-cell netlist
xseq clk pd bias_ok gclk_seq rst_seq ready_seq vdd vss sequencer

* sequencer outputs to the analog blocks through kit inverters
xclk1 gclk_b gclk_seq vdd vss sg13g2_inv_2
xclk2 gclk gclk_b vdd vss sg13g2_inv_4
xrst1 rstb rst_seq vdd vss sg13g2_inv_2
xrst2 rst rstb vdd vss sg13g2_inv_2
xrdy1 ready_b ready_seq vdd vss sg13g2_inv_1
xrdy2 ready ready_b vdd vss sg13g2_inv_2

* loop filter
xint1 vdd vss inp inn dac1p dac1n x1p x1n vcm nbias pbias pd pdb rst rstb integrator1
xint2 vdd vss x1p x1n dac2p dac2n x2p x2n vcm nbias pbias pd pdb rst rstb integrator2

* quantiser, pulse timing and feedback
xcmp vdd vss gclk x2p x2n q qb comparator
xmono vdd vss gclk pd pdb trim0 trim1 trim2 trim3 ncomp pbias window monostable
xdac vdd vss q qb window vrefp vrefn vcm dac1p dac1n dac2p dac2n dac

* routing between blocks (estimates)
cwx1p x1p vss 20f
cwx1n x1n vss 20f
cwx2p x2p vss 15f
cwx2n x2n vss 15f
cwd1p dac1p vss 15f
cwd1n dac1n vss 15f
cwd2p dac2p vss 15f
cwd2n dac2n vss 15f
cwq q vss 10f
cwqb qb vss 10f
cwwin window vss 20f
cwclk gclk vss 30f
cwnb nbias vss 60f
cwpb pbias vss 60f
cwnc ncomp vss 60f

* outputs
xdout1 dout_b q vdd vss sg13g2_inv_1
xdout2 dout dout_b vdd vss sg13g2_inv_4
* buffered window for the production trim, which measures its width
xwin1 window_b window vdd vss sg13g2_inv_1
xwin2 window_out window_b vdd vss sg13g2_inv_4
.ends lecmono
