# MASCAL calibration sequencer: timing constraints (1 MHz clock, both edges)

set period 1000.0
set half [expr {$period / 2.0}]

# The sequencer's clock, 1 MHz, high for the first half of the period. The
# half-cycle paths below depend on the duty cycle, so the waveform is explicit.
create_clock -name clk -period $period -waveform [list 0 $half] [get_ports clk]

# Uncertainty: 1 ns of jitter for setup; 50 ps for hold, where one edge launches
# and captures and the tree's skew is timed from the layout. On transfers between
# the two edges (rising to falling, falling to rising) a further 5 % of the
# period (50 ns) for the duty cycle of the clock source, which may sit anywhere
# in 45-55 %: the falling edge moves by up to 50 ns against both rising edges.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -setup 51.0
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -setup 51.0
set_clock_uncertainty -rise_from [get_clocks clk] -fall_to [get_clocks clk] -hold 51.0
set_clock_uncertainty -fall_from [get_clocks clk] -rise_to [get_clocks clk] -hold 51.0

# Half-cycle paths. The sequence registers switch on the rising edge and their
# falling-edge copies (cal, mux1, mux2, eq, strobe) take them half a cycle later;
# the outputs gate one of each. So a rising-to-falling register path has half a
# period for setup (launch at 0, capture at 500 ns), as does the path from the
# reset synchroniser (a rising-edge register) to the falling-edge registers'
# asynchronous resets (recovery at 500 ns, removal at 0 ns: the falling edge
# before). The timer takes the nearest capturing edge by itself: these paths get
# no multicycle or false-path exception, which would give them a whole cycle that
# they don't have. Only the duty-cycle uncertainty above is added to them.

# Inputs. cmp is the comparator's decision: the latch fires when STROBE rises,
# which the falling edge starts (STROBE = strobe_rise and strobe_fall), and the
# sequencer reads cmp at the next rising edge. So cmp counts from the falling
# edge: the latch and its preamplifier get 40 % of the period after it (400 ns,
# against a regeneration of a few ns), leaving the sequencer 10 % (100 ns) before
# the rising edge. It can change no sooner than 10 % of the period (100 ns)
# after the falling edge, since the latch is reset while STROBE is low.
set_input_delay -clock clk -clock_fall -max [expr {0.40 * $period}] [get_ports cmp]
set_input_delay -clock clk -clock_fall -min [expr {0.10 * $period}] [get_ports cmp]

# Reset. rst_n is asynchronous: it clears the synchroniser's two registers at
# once (no clock), and its release reaches the rest of the sequencer only through
# the synchroniser, whose second stage gives the first a whole cycle to settle.
# Its recovery and removal are timed at the synchroniser's registers against a
# release at 20 % of the period at the latest and 10 % at the earliest after a
# rising edge (the supply supervisor's release, as budgeted at the pins); a
# release outside that window costs at most one more cycle of the 22-cycle bias
# wait and no wrong state. The synchronised reset's own release (from the second
# stage to every other register's asynchronous reset) is an ordinary clocked
# path: recovery and removal are timed there, a whole cycle to the rising-edge
# registers and half a cycle to the falling-edge ones.
set_input_delay -clock clk -max [expr {0.20 * $period}] [get_ports rst_n]
set_input_delay -clock clk -min [expr {0.10 * $period}] [get_ports rst_n]

# Drive of the inputs: the comparator and the reset come through a kit buffer,
# as the channel's logic wrapper has them.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {cmp rst_n}]

# Outputs: the analog switches, the trim DAC's bits and the latch's strobe.
# They must settle within 80 % of the period after the edge that moves them
# (20 % output delay, 200 ns: the transmission gates turn fully on within a few
# ns; the rest is the analog side's settling, which the calibration sequence
# gives whole cycles to). The hold side is 0: the analog side samples nothing
# on the clock edge. The outputs moved by the falling-edge registers have the
# half period from the falling edge to the next rising edge, less the 200 ns.
set outputs [get_ports {swn swc cal eq strobe mux1 mux2 trim1[*] trim2[*] done sat}]
set_output_delay -clock clk -max [expr {0.20 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs

# Load: the largest switch gates (32 um wide, about 50 fF) and their wiring.
set_load 0.05 $outputs

# Slew and fanout limits on every net: 1 ns, under the Liberty's 1.5 ns, so the
# slow corner stays inside the cells' characterised tables; fanout 10.
set_max_transition 1.0 [current_design]
set_max_fanout 10 [current_design]
