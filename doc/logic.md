# Training logic

The training logic sets the thresholds of the six slicers from the received words alone. It runs on clk125 with 256-bit words of 128 symbols. It first trims each slicer's offset while the front end's trim pair, a copy of the CTLE pair with its inputs shorted, carries the current. It then finds a coarse threshold from the share of symbols above each slicer, locks a PRBS-7 checker on the decoded stream and finally centres each threshold between its two error edges. The RTL is synthesisable SystemVerilog, one module a file:

| File | Module | Contents |
|---|---|---|
| rtl/pam4rx_logic.sv | pam4rx_logic | top, output registers, sign-and-magnitude conversion |
| rtl/pam4rx_gearbox.sv | pam4rx_gearbox | 128-bit words at 250 MHz to 256-bit words at 125 MHz |
| rtl/pam4rx_word_decoder.sv | pam4rx_word_decoder | word map and form decode |
| rtl/pam4rx_prbs_checker.sv | pam4rx_prbs_checker | PRBS-7 lock, reference and error count |
| rtl/pam4rx_sequencer.sv | pam4rx_sequencer | training stages and their counts |
| rtl/pam4rx_registers.sv | pam4rx_registers | register port |

Every flop has an asynchronous reset to a fixed value, taken from the reset synchroniser of its clock domain, and there are no latches and no initial blocks. Icarus (`iverilog -g2012`) and Yosys (`read_slang`) both read every file. `yosys -q -p "read_slang rtl/*.sv --top pam4rx_logic; synth -top pam4rx_logic; check -assert; stat"` maps the top to 9,585 generic cells with no latch (commit 4edb5b3), with 1,557 flops on clk125 and 258 on the falling edge of clk250.

## Clocks and gearbox

The sixteen deser8 outputs make up rx_word, 128 bits at 250 MHz. The deserialisers load on the rising edge of clk250, so the gearbox samples rx_word on the falling edge, half a period later, where their outputs have settled. clk125 rises with every other rising edge of clk250.

The gearbox keeps the last two words in a two-word shift register on the falling edge of clk250, and each clk125 rising edge takes both as one 256-bit word. The older word holds symbols 0 to 63 (bits 127:0) and the newer one symbols 64 to 127. The two words are always consecutive and in time order, whichever clk250 edge reset is released on, so the pairing needs no reset alignment. Both words reach the clk125 register in half a clk250 period.

Everything after the gearbox runs on clk125.

## Reset

The reset pin is asynchronous and active high. In each clock domain it sets the two stages of a synchroniser at once, and the synchroniser lets its domain go on its second clock edge after the pin falls. Every other flop takes its reset from a second stage, so the pin reaches only the synchronisers and every release is timed as an ordinary recovery path in its own domain.

| Domain | First stage | Second stage | Flops it resets |
|---|---|---|---|
| clk250, falling edge | gearbox.reset_stages[0] | gearbox.reset_stages[1] | the two captured words |
| clk125 | clk125_reset_stages[0] | clk125_reset_stages[1] | CONTROL, the read port, the paired 256-bit word |
| clk125 | clk125_reset_stages[0] | training_reset | sequencer, decoder, checker, ERRORS, TRAIN_CLOCKS, trim and code outputs |

The stages load a constant 0, so the pin has no data path, and its paths to the set pins of the stages are false paths. The clk250 stages run on the falling edge, which gives their recovery path a whole clk250 period instead of the half period left after a release next to a clk125 edge.

div_cmos holds clk250 and clk125 high for as long as its own reset is high (doc/clock.md), so the logic sees no clock edge in reset and every output is set by the pin alone. After the release clk250 falls first. The register port takes writes from the third clk125 rising edge after the pin falls.

### Retrain

Writing 1 to CONTROL[4] starts training again from stage 0. The bit is not stored and reads 0. The same write also loads freeze and the CTLE code, so the host reads CONTROL and writes it back with bit 4 set. The write sets training_reset for one clock, which clears the training part and releases it through the same path as the pin reset. CONTROL and the read port are on the other second stage, which only the pin sets, so the CTLE code and freeze are kept.

After a retrain the stage is start, the codes are 0, locked is low, ERRORS reads 0 and TRAIN_CLOCKS counts from the retrain. With freeze set the sequencer waits in start until freeze is cleared. We chose a reset over a synchronous restart because the reset values already define the start of training in every block, so no block needs a second clear path.

## Word decode

The decoder turns the raw 256-bit word into the decoded bit stream of one word-map form. The map itself is in doc/word_map.md. Bit rx_word[8s + m] is word bit w_m of stream s, with the streams numbered in the order of its "2 GHz streams" table. Raw symbol t of a 256-bit word therefore sits at bit m = (t mod 64) / 8 of stream 4 slot + 2 phase + bit, where the offset t mod 8 gives the slot (offset / 2) and the phase (odd offsets are I), and bit is 0 for the MSB and 1 for the LSB.

The I and Q stream sets are timed by their own 4 GHz phases and 2 GHz dividers, so the Q set can sit 0, 4, 8 or 12 symbols later than the I set at the deserialiser. Form f (0 to 3) stands for a Q set 4f symbols late:

- I symbols (odd t) are taken as they are in every form.
- Q symbol t (even t) is taken from raw position t - 4f. Where that is negative it comes from raw position t - 4f + 128 of the previous word, so the decoder keeps the last six Q symbols (raw 116 to 126) of each word.

In the decoded vector, bit 2t is the MSB and bit 2t + 1 the LSB of symbol t, and a higher index is later in time. Form 0 is the map of the lane as written. The Gray code is MSB, LSB = 00 for -3, 01 for -1, 11 for +1 and 10 for +3, with the MSB from the mid slicer and the LSB the XOR of the low and high slicers.

The sequencer's counts do not depend on the form, because the MSB and LSB of a symbol move together. They use the raw symbols of each phase, 64 MSB and 64 LSB bits per phase and word.

## PRBS-7 checker

The checker works on the decoded stream with x^7 + x^6 + 1 (b[k] = b[k-7] XOR b[k-6], as model/sources.py generates it). It has two modes:

- Hunting. Every bit is checked against the bits 7 and 6 before it, across the word boundary. A word is clean when no bit fails and it holds at least one 1, because the all-zero stream passes the recurrence. LOCK_WORDS = 4 consecutive clean words, while the sequencer asks for lock, raise `locked` and load the reference from the last seven bits of the fourth word.
- Locked. The reference runs free at 256 bits a clock. Each reference bit is a fixed XOR of the seven state bits, which keeps the path short. The error vector is the decoded word XOR the reference. Errors do not disturb the reference, so the checker stays locked while centring moves a threshold through its error edges. Only reset or a retrain clears `locked`.

The errors of each word are counted in three registered stages (sixteen groups of 16 bits, four sums of four groups, one total), and the register block adds them to ERRORS.

## Sequencer

Every search is made of steps. A step sets the codes, waits, and then sums one count over WINDOW = 16 word clocks, which is 1024 symbols of the phase. The wait is SETTLE = 8 word clocks plus the logic's own delay from a code register to the counter, 6 clocks for counts and 8 for errors. A new code reaches the slicers one clock after it is set, the first 256-bit word sampled wholly with it is paired two clocks later, and the count pipeline adds three more (five for errors, through the decoder and checker registers). SETTLE is therefore left whole for the DAC and the deserialiser latency. With one clock to prepare, one to plan and one to decide, a count step takes 34 word clocks and an error step 36.

In the prepare clock the stage and slicer decode, the bisection's tests (bounds more than one code apart, a bound still outside the range, an empty coarse band) and every candidate code (bisection midpoint, trim code, coarse midpoint, centred code, outer threshold) are registered. The state does not move in that clock, so the plan that follows works from registers alone and the code multiplexers see no arithmetic. The prepare clock comes before a code is set, so COUNT_DELAY and ERROR_DELAY are unchanged. A time-out is registered too, and stops the sequencer one clock after its limit. A code written through the register port is applied one clock after the write, while freeze is still set.

| Code | Stage | What it does | Window | Time-out | Flag |
|---|---|---|---|---|---|
| 0 | start | leaves reset | | | |
| 1 | trim | trim asserted, each slicer to the code where it reads half ones | 16 | 3200 | trim |
| 2 | coarse | each slicer midway in its count band | 16 | 5000 | coarse |
| 3 | lock | PRBS-7 lock on forms 0, 1, 2, 3 in turn | 16 words a form | 600 | lock |
| 4 | centring | each slicer midway between its error edges, or from the middle eye's height | 16 | 8500 | centring |
| 5 | done | training finished | | | |
| 6 | failed | training stopped by a flag | | | |

Windows and time-outs are in word clocks. Each stage has its own timer, which starts with the stage and holds while freeze is set. A stage past its time-out raises its own flag and stops training in stage 6. Slicers are numbered i_low, i_mid, i_high, q_low, q_mid, q_high (0 to 5). Only the slicer under search is counted, with one 64-bit popcount whose input is chosen by phase and kind:

| Kind | Bit counted per symbol | Used in |
|---|---|---|
| MSB ones | MSB | trim and coarse of a mid slicer |
| LSB ones | LSB | trim of a low slicer |
| LSB zeros | NOT LSB | trim of a high slicer |
| symbols at +3 | MSB AND NOT LSB | coarse of a high slicer |
| symbols not at -3 | MSB OR LSB | coarse of a low slicer |
| MSB errors | MSB error bit | centring of a mid slicer |
| LSB errors | LSB error bit | centring of a low or high slicer |
| middle errors, high | LSB error bit XOR reference at +1 | middle eye of a high slicer |
| middle errors, low | LSB error bit XOR reference at -1 | middle eye of a low slicer |

### Trim

The order is i_mid, q_mid, i_low, i_high, q_low, q_high, with `trim` asserted for the whole stage. Because the LSB is an XOR, the other slicer of the XOR is parked at the far end of its range. A low slicer is searched with the high slicer of its phase at +63, so the LSB is the low slicer's output. A high slicer is searched with the low slicer at -63, so the LSB is its inverse. Parked slicers return to their trim code afterwards, or to 0 if not yet trimmed.

- Both end codes are measured first. At -63 the slicer must read more than half ones (above 512) and at +63 fewer than half. If not, its offset is beyond the trim range, the trim flag rises and training stops.
- A bisection then finds the adjacent pair (c, c + 1) with more than 512 ones at c and at most 512 at c + 1, in up to 7 steps. The code whose count is closer to 512 is kept, the lower one on a tie.

The trim code is the slicer's offset code, with the CTLE's tails, degeneration and loads included. It stands for 0 V at the CTLE input within the mismatch of the two CTLE pairs, 7.2 mV at 1 sigma at typical (doc/frontend.md). A slicer not yet searched in coarse sits at it.

### Coarse

The order is i_mid, q_mid, i_high, q_high, i_low, q_low, with nothing parked. Gray PRBS-7 puts 31, 32, 32 and 32 of every 127 symbols on the four levels, so an exact quantile target would stop inside a level. Each slicer is therefore searched for the codes at which its count lies in a band around the quantile. The count a(c) falls with the code:

| Slicer | Count | Band | Limits in a window |
|---|---|---|---|
| mid | MSB ones | 48 to 52% | 492 to 532 |
| high | symbols at +3 | 23 to 27% | 236 to 276 |
| low | symbols not at -3 | 73 to 77% | 748 to 788 |

The limits are floor(top x 1024) and ceil(bottom x 1024). Two bisections of seven steps each run between bounds at -64 and +64, just outside the range:

- first is the lowest code with a(c) at or below the band top,
- last is the lowest code with a(c) below the band bottom, less one.

The code is set to floor((first + last) / 2). An outer level can lie beyond the DAC range, so a bisection that runs to an end code without finding its code takes that end code (first = -63, or last = +63) with no flag. The coarse flag rises only when the band is empty, that is when no code reads at or below the top or when last < first, and training then stops.

### Lock

For each form f = 0, 1, 2, 3 in turn, the form is set and the sequencer waits 16 clocks before it asks the checker for lock for up to TRY_WORDS = 16 words. On lock the form is kept and centring starts. If no form locks, the lock flag rises and training stops.

### Centring

The order is as in coarse, so the mid slicers are centred before the outer ones and the high slicers before the low ones. From the slicer's coarse code c0, one bisection finds the upper edge, the lowest code in c0 to +63 with any error in a window, and a second one the lower edge, the highest code in -63 to c0 with any error. Only the errors of the slicer's own bits are counted (MSB errors of its phase for a mid slicer, LSB errors for low and high), so a neighbour near its own edge does not move the result. The code is set to floor((lower + upper) / 2) before the next slicer.

If +63 (or -63) shows no error, the far edge of that eye lies beyond the DAC and the centring flag rises as a warning. Training goes on to done. Only a centring time-out stops training, with the centring flag set and done low.

A mid slicer, or an outer slicer with both or neither edge found, is set midway as above. An outer slicer with only its far edge beyond the DAC is set from its inner edge and the height of the middle eye, which that slicer measures itself in its own codes. The DAC step differs between slicers (4.31 to 4.82 mV over 16 samples), so a height taken in the mid slicer's codes would land up to 10 mV off. The midpoint towards the DAC end put a high slicer with 30 mV of offset 21 mV below its eye centre in the bench's slow_offset case.

- The slicer is moved into the middle eye while its partner stays in its own eye. With the high slicer there, the LSB is wrong on every symbol at +1 (Gray 11) and right on the others, so its middle errors are the LSB errors XOR the reference symbol being +1. For a low slicer the symbol is -1 (Gray 01). Both read zero across the middle eye and rise at its two edges. The sequencer rebuilds the reference as the decoded bits of the phase, held for a clock, XOR the checker's error bits, which come a clock after them.
- From the slicer's trim code, which stands for 0 V within that mismatch, two bisections find the middle eye's upper edge u (the lowest code above it with middle errors) and lower edge l (the highest code below it with middle errors), as in centring.
- With inner edge e and height h = u - l, the high slicer goes to floor((2e + h) / 2) and the low slicer to floor((2e - h + 1) / 2), clipped to ±63. A half code is rounded towards the inner edge.

Measured this way the DAC step and the slicer's offset cancel, and so does the error-free band that noise cuts from each edge. What remains is the difference between the two eyes' heights. The CTLE compresses the outer levels, and PRBS-7 gives the eyes slightly different patterns, so on the slow pulse summary (tests/cases/logic_slow.json) the rule lies 1.3 mV above the high eye's centre and 2.9 mV below the low eye's (typical 1.2 and 2.0 mV, `training.outer_rule` against `training.eye_centres` on the model at commit df90db0). Without compression these are 0.0 and 1.6 mV. Rounding a half code towards the inner edge takes back part of that overshoot. Quantisation adds up to about a code either way.

After the last slicer the codes settle for 16 clocks before done, so no error from the last search reaches ERRORS.

### Done and freeze

In stage 5 `done` is high, ERRORS is cleared and counts from there, and TRAIN_CLOCKS stops.

Freeze (CONTROL[0]) stalls the sequencer where it is. While it is set no code, state, counter or time-out of the sequencer moves, and the code registers can be written. ERRORS and TRAIN_CLOCKS keep counting and the checker's reference keeps running. A window stopped by freeze restarts with its full settling when freeze is cleared, and the code of the slicer under search is set again, so a code written during a search only holds until then. In lock the try of the present form starts again. After done, written codes stay.

## Training at the corners

The model bench trains the same RTL at every corner, on that corner's link model with each slicer at the corner's measured offset (doc/lane.md), and the lane runs on the codes it finds. In the CI run of commit edc7d52 (`signoff run signoff/pam4rx.toml`, model stage of the lane bench) it gave:

| Corner | Word clocks to done | Low, mid, high codes, I phase | Q phase | Flags |
|---|---|---|---|---|
| typical | 8,894 | -54, 0, +53 | -54, 0, +53 | centring |
| slow | 8,894 | -53, -1, +51 | -52, -1, +52 | centring |
| fast | 8,826 | -52, 0, +52 | -52, 0, +52 | centring |
| cold | 8,894 | -60, -2, +57 | -59, -1, +58 | centring |

These figures come from the RTL on the model, with the DAC step of about 4.7 mV. At every corner the far edges of all four outer eyes lie beyond the DAC and their centres within it, so every outer threshold is placed from its inner edge and the middle eye's height, and the centring flag rises as the warning of doc/failures/logic-outer-eye-beyond-dac.md. doc/training_typical.png shows the six codes and the stages against word clocks at typical, from the same run. The middle-eye searches of the four outer slicers follow the centring of each.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk250 | in | 1 | word clock of the deserialisers |
| clk125 | in | 1 | logic clock, rising edges aligned with clk250 rising edges |
| reset | in | 1 | asynchronous, active high, released through a synchroniser in each clock domain |
| rx_word | in | 128 | deserialiser word |
| reg_address | in | 4 | register address, synchronous to clk125 |
| reg_write | in | 1 | write strobe |
| reg_write_data | in | 16 | write data |
| reg_read_data | out | 16 | the register at reg_address on the previous rising edge |
| trim | out | 1 | front end in trim, its trim pair with inputs shorted carrying the current |
| ctle_code | out | 3 | CTLE code from CONTROL |
| code_i_low, code_i_mid, code_i_high, code_q_low, code_q_mid, code_q_high | out | 7 each | slicer codes in sign and magnitude |
| done | out | 1 | training finished (stage 5) |
| locked | out | 1 | PRBS-7 checker locked |

Inside the logic and in the registers the codes are two's complement, -63 to +63. The conversion to sign and magnitude is placed in the top because the slicer DAC takes its code in that form. Bit 6 is high for a positive code (a threshold above the offset) and low for zero or a negative code, and bits 5:0 hold the magnitude. The code ports and trim come from registers on clk125.

## Registers

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | CONTROL | rw | [0] freeze, [3:1] ctle code (reset value 2), [4] retrain (write 1, reads 0) |
| 1 | STATUS | ro | [0] done, [1] trim flag, [2] coarse flag, [3] lock flag, [4] centring flag, [5] locked, [7:6] form, [11:8] stage |
| 2 to 7 | CODE_I_LOW, CODE_I_MID, CODE_I_HIGH, CODE_Q_LOW, CODE_Q_MID, CODE_Q_HIGH | ro, writable while freeze is set | [6:0] code, two's complement, sign-extended on read |
| 8 | ERRORS | ro | PRBS-7 bit errors since done rose, or since lock while not done, saturating at 65535 |
| 9 | TRAIN_CLOCKS | ro | clk125 cycles from the release of reset or from a retrain to done, saturating at 65535 |

Other addresses read 0, and writes to read-only registers are ignored. A code written as -64 is stored as -63, which is the end of the DAC range. TRAIN_CLOCKS counts while training runs and holds its value when training stops in stage 6. Only the pin reset returns CONTROL to its reset value, and a retrain clears every other register.

## Training time

Counted from the algorithm, with the defaults above, 34 word clocks a count step and 36 an error step, and two clocks for each plan that sets no code. The centring range holds for coarse codes between -45 and +45 and trim codes between -9 and +9.

| Stage | Steps | Word clocks |
|---|---|---|
| trim | 6 slicers of 2 end steps and 6 or 7 bisection steps | 1,644 to 1,848 |
| coarse | 6 slicers of 14 steps | 2,880 |
| lock | 1 try of 36 clocks for each form that fails, then lock in about 26 | 26 to 134 |
| centring | 6 slicers of 10 to 13 steps, up to 4 outer slicers with 12 to 14 middle-eye steps, final settling | 2,213 to 4,893 |
| sum | | 6,763 to 9,755 |

This is under half of the specification's limit of 20,000 word clocks. Each time-out is 1.7 to 1.8 times the longest length of its stage (trim 3,200 against 1,848, coarse 5,000 against 2,880, centring 8,500 against 4,893), and lock stays far below 600 even when all four forms fail (144).

## Bench

The logic bench closes the training loop around a model of the link. The RTL runs in Icarus under cocotb (model/logic_cocotb.py), and at every clk250 word the model turns the six codes and trim that the logic drives into the next rx_word. `python3 -m model.logic_bench` runs the cases below, prints one line per case and then `failures` and `cases`. It exits non-zero only when a case could not run (no simulator, a failed build or a crashed simulation).

### Link model

model/training.py builds the link from a corner summary of the model bench (the cursors, the CTLE compression, h0, and the slicer's DAC step and offset):

- The transmitter sends Gray PRBS-7 from seed 0x7F. The noise-free slicer input is the superposition of the cursors (link.sequence_samples), which repeats every 127 symbols.
- Every sample gets Gaussian noise of 1.5 mV rms from a seeded generator, shared by the three slicers of its phase. In trim every slicer input sits at the case's trim offset, which is zero unless the case sets one, plus the noise.
- A slicer reads 1 when its sample is above offset + code × step. The step is taken with its measured sign. Each slicer has its own offset and its own DAC step, which is the summary's step unless a case gives six. The corner runs give all six the corner's measured slicer offset, and the bench's cases draw them from a uniform ±40 mV spread with a fixed seed per case.
- Symbol p of a word goes to the I slicers when p is odd and to the Q slicers when p is even. The words are packed by the map of doc/word_map.md in the form under test, with the Q symbols 4f later.
- A word is decided by the codes and trim that the logic drove three clk250 words earlier (LATENCY_WORDS = 3).

The eye of each slicer is taken from the noise-free samples. It runs from the largest sample of the level below to the smallest sample of the level above, over the symbols of its phase. A trained threshold must lie at least a quarter of that eye's height from each edge. The eye is not cut to the thresholds that the DAC reaches (offset ± 63 × |step|), since centring aims at the centre of the whole eye and stops at the end code where that centre is out of reach (dac_range). At both corners h0 is about 300 mV, against 295 to 302 mV of DAC reach, so the far edge of every outer eye of a slicer without offset lies beyond the DAC. Centring then raises its flag as a warning, and training still ends in done. The bench therefore expects the centring flag exactly where the model puts an eye edge more than 2 codes beyond ±63, and no flag where every edge is more than 2 codes inside. Nearer the end code noise decides, and either is accepted.

### Testbench

In every case but reset, clk250 (4 ns) and clk125 (8 ns) start together with aligned rising edges. Reset is released 1 ns after a clk125 falling edge, and word clocks are counted in clk125 cycles from the release. rx_word is unknown (X) from 0.5 ns before each clk250 rising edge to 1 ns after it, where the deserialisers' outputs change, and holds the next word otherwise, so it is settled only around the falling edge where the gearbox captures it. A gearbox that sampled on the rising edge takes X, and its typical case fails with the trim flag (a run on a copy with that change). Outputs are sampled on the falling edges of clk250, halfway between the edges where the logic changes them, and the register port is driven there too. The bench also checks on every falling edge that clk125 is in the half period it expects, because a swapped pair order would stop the checker from locking. A case stops at done, at stage 6 or after 24,000 word clocks. The model bench's run at each corner goes on past stage 6 to 24,000 word clocks, so where training does not finish the training time it prints is the simulated length, which is above the specification's limit of 20,000 word clocks.

### Cases

The typical and slow summaries are tests/cases/logic_typical.json and logic_slow.json, copied from `python3 -m model.bench model` at each corner (schematic). A training case passes when done is high, no flag but the expected centring warning is set, the checker is locked on the form that was fed, the code registers agree with the ports, the training time is within 20,000 word clocks, and ERRORS reads 0 over the 64 word clocks after done.

| Case | What it checks | Pass when |
|---|---|---|
| typical | typical pulse, form 0, trains as above | each threshold a quarter of its eye from either edge |
| slow | slow pulse, form 1 | as typical |
| form2 | typical pulse, form 2, finds form 2 | as typical |
| form3 | typical pulse, form 3, finds form 3 | as typical |
| trim_range | i_high offset 300 mV, beyond the trim range | trim flag only, done and locked low, stage 6 |
| freeze | freeze set 600 word clocks into coarse, offsets moved by 10 mV, held 3,000 word clocks | no code moves and the stage stays coarse, then as typical |
| ctle_code | CONTROL reads 4 after reset, each CTLE code written reads back and reaches ctle_code | exact |
| reset | clocks held high in reset, outputs from 0 ns, then 2,000 word clocks from the release, registers 0 to 15 read | reset values in reset, no X or Z, each register as below |
| dac_range | typical pulse scaled by 1.3, outer eye edges far beyond the DAC | centring flag, done, as typical |
| retrain | typical pulse, CTLE code 5 written, retrain 200 word clocks into centring | CONTROL kept, trains from the start to done, as typical |
| trim_timeout | typical pulse, trim time-out 800 | trim flag only, stopped in trim at its time-out |
| coarse_timeout | typical pulse, coarse time-out 1,400 | coarse flag only, stopped in coarse at its time-out |
| lock_timeout | typical pulse, form 3, lock time-out 80 | lock flag only, stopped in lock at its time-out |
| centring_timeout | typical pulse scaled by 0.85, centring time-out 1,000 | centring flag only, stopped in centring at its time-out |
| inside_dac | typical pulse scaled by 0.85, every eye edge inside the DAC | done with no flag, as typical |
| slow_offset | slow pulse, form 1, i_high offset -30 mV, the others seeded | as typical, and each outer threshold within 5 mV of its eye's centre |
| slow_steps | slow pulse, DAC step 4.31 mV on both mid slicers and 4.82 mV on both high slicers, offsets seeded so that every outer eye's far edge lies beyond the DAC | as slow_offset |
| trim_high | typical pulse, form 0, every slicer input 35 mV high in trim | as typical |
| trim_low | typical pulse, form 0, every slicer input 35 mV low in trim | as typical |
| slow_trim_high | slow pulse, form 1, every slicer input 35 mV high in trim | as typical |
| slow_trim_low | slow pulse, form 1, every slicer input 35 mV low in trim | as typical |

The eye centre of slow_offset and slow_steps is the centre of the whole noise-free eye, from the largest sample of the level below to the smallest of the level above.

The trim offset of the last four cases (TRIM_OFFSET in model/logic_bench.py) is the front end's slicer input offset in trim less that in operation, common to the six slicers. It stands above both the largest difference of the trim bench's mismatch samples and four times their spread at every corner. Rows trim_difference and trim_difference_sigma of signoff/pam4rx.toml hold the samples to 35 mV each and to 8.75 mV at 1 sigma at typical, and tests/test_logic_bench.py holds those two limits to TRIM_OFFSET.

The reset case starts the clocks as div_cmos does. Reset rises at 0 ns with both clocks undriven, and both clocks go high at 0.5 ns, as div_cmos sets them once its rings are cleared. Every output is checked at 0 ns and every 2 ns from 1 ns to 31 ns, for X and Z and against its reset value (reg_read_data 0, trim 0, ctle_code 2, codes 0, done 0, locked 0). Reset falls at 33 ns, clk250 falls 2 ns later, and clk125 falls with the next clk250 rising edge and rises with the one after. From there every output bit is checked at every clk250 edge. Four word clocks after the release each address from 0 to 15 is read once, in order. CONTROL must read 4, STATUS a stage of start or trim and every other field 0, each code register the code on its port at that moment, ERRORS 0, TRAIN_CLOCKS between 1 and the word clocks since the release, and every other address 0.

The retrain case requires ERRORS above 0 before the retrain, so that its clearing shows. It writes freeze with the retrain and holds it for 64 word clocks. Meanwhile CONTROL must read 11 (code 5 and freeze), ctle_code 5, the stage start, every code 0, locked and done low, ERRORS 0 and TRAIN_CLOCKS within 4 of the word clocks since the retrain. Once freeze is cleared STATUS must show trim, coarse, lock, centring and done in that order, ctle_code must stay 5, CONTROL must read 10 at done and TRAIN_CLOCKS must be within 4 word clocks of the bench's count from the retrain to done.

No stage comes near its default time-out in training (see Training time), so each time-out case builds the RTL again with one of TRIM_TIMEOUT, COARSE_TIMEOUT, LOCK_TIMEOUT and CENTRING_TIMEOUT shortened and the other three at their defaults, each build in a folder of its own. The short values are about half the shortest length of their stage, so that stage surely times out and the stages before it run as in training. Lock is short whatever its time-out, so its case is fed form 3, and forms 0, 1 and 2 each fail a try of 36 word clocks first. The lock time-out of 80 falls in the try of form 2. The centring time-out case runs on a pulse whose eye edges all lie inside the DAC, so no centring warning can rise before the time-out. A time-out case passes when its own flag is the only one set, done is low, STATUS shows stage 6, and the stage that STATUS showed last before stage 6 is the shortened one. STATUS must first show stage 6 within 0 to 3 word clocks after the time-out has run from the word clock at which it first showed that stage. The time-out is registered and STATUS is read through the register port, so it takes exactly 3.

The freeze case holds freeze for 3,000 word clocks, longer than the coarse stage's slack of 2,120 (its time-out of 5,000 less its 2,880 word clocks), so a timer that ran during freeze would time coarse out. inside_dac is the case in which the model expects no centring flag. With its offsets the furthest eye edge lies at code 55.0, so a raised flag fails it. The other training cases expect the flag, except typical, whose furthest edge lies within 2 codes of the end code, so either is accepted there.

tests/test_training.py holds the known answers of the model, and tests/test_logic_bench.py the checks of the bench. The latter also runs the reset and trim time-out cases on the RTL, and the reset case on a top with an undriven output (tests/cases/logic_unknown_output.sv), which must fail.

### Planted slips

tests/slips holds slips that the bench must catch, each a patch to a copy of the project. tests/test_logic_slips.py applies each to a copy of model/, rtl/ and tests/cases of its own, runs the cases listed for it, the slips side by side, and fails unless every listed case fails. Its run on commit 4edb5b3 (`python3 -m pytest -q tests/test_logic_slips.py`, on four cores) passed, so each slip failed every case listed for it:

| Slip | Change | Cases it must fail |
|---|---|---|
| outer_threshold_dac_end | an outer threshold with no far edge midway to the DAC end, as before | slow_offset (i_high and q_high about 21 mV low) |
| middle_height_mid_codes | the middle eye's height taken from the mid slicer's codes | slow_steps (8 to 9 mV off) |
| timer_limit_inverted | the timer counts only at its limit, so it stays at 0 and no stage times out | trim_timeout, coarse_timeout, lock_timeout, centring_timeout |
| timeout_flag_index | a time-out raises flags[stage], the flag of the next stage, and a centring time-out none | trim_timeout, coarse_timeout, lock_timeout, centring_timeout |
| timer_runs_in_freeze | the stage timer runs on while freeze is set | freeze (coarse flag, stage 6) |
| centring_flag_raised | STATUS reads the centring flag as raised at all times | inside_dac, trim_timeout |
| output_registers_without_reset | trim and the code outputs lose their reset | reset (trim and six codes X at 0 ns) |
| retrain_clears_control | CONTROL on training_reset | retrain (CONTROL reads 4 after the retrain) |
| retrain_keeps_counters | ERRORS and TRAIN_CLOCKS on the register reset | retrain |

The reasons in parentheses come from bench runs of patched copies while the slips were made. In such runs timeout_flag_index and timer_limit_inverted each passed typical, and timer_runs_in_freeze passed freeze with its hold set to 2,000 word clocks, as the bench before these cases did.

### Results

The logic bench in the CI run of commit edc7d52 passed all twenty-one cases (`failures = 0`, `cases = 21`) in 394 s of wall time. The seventeen cases that it shares with the run of 4edb5b3 (`SIGNOFF_DIR=... python3 -m model.logic_bench`, on one core, 267 s) gave the same training figures there, and the CPU times of those cases come from that run. The figures come from the RTL on the link model, with the pulse summaries of the schematic model-bench runs. The margin is the smallest over the six slicers, in parts of the whole eye. The outer column gives each outer threshold's distance from its eye's centre (i_low, i_high, q_low, q_high). CPU time is the bench's own plus Icarus'.

| Case | Result | Training, word clocks | Flags | Smallest margin | Outer, mV | CPU, s |
|---|---|---|---|---|---|---|
| typical | pass | 7,292 | none | 0.47 | -1.1, -0.7, -4.4, -2.6 | 19 |
| slow | pass | 8,092 | centring | 0.47 | -2.4, -1.5, -3.3, -3.0 | 20 |
| form2 | pass | 7,800 | centring | 0.46 | -3.0, -2.6, -4.5, -1.1 | 19 |
| form3 | pass | 8,600 | centring | 0.45 | -5.7, -1.9, +1.3, -0.2 | 25 |
| trim_range | pass | stopped at 960 | trim | | | 2 |
| freeze | pass | 11,953 with 3,000 frozen | centring | 0.48 | +1.9, +1.5, -1.6, +0.4 | 29 |
| ctle_code | pass | | | | | 1 |
| reset | pass | 2,000 after the release | | | | 4 |
| dac_range | pass | 9,000 | centring | 0.30 | +9.8, -32.8, -0.3, +2.8 | 24 |
| retrain | pass | 8,569 from the retrain | centring | 0.47 | -3.0, +3.1, -2.3, +3.7 | 29 |
| trim_timeout | pass | stopped 803 into trim | trim | | | 2 |
| coarse_timeout | pass | stopped 1,403 into coarse | coarse | | | 6 |
| lock_timeout | pass | stopped 83 into lock, in form 2 | lock | | | 7 |
| centring_timeout | pass | stopped 1,003 into centring | centring | | | 13 |
| inside_dac | pass | 7,292 | none | 0.47 | -2.1, +0.1, -2.0, -0.3 | 19 |
| slow_offset | pass | 8,494 | centring | 0.47 | -0.1, -1.9, +0.2, -1.3 | 24 |
| slow_steps | pass | 8,892 | centring | 0.48 | +1.1, -0.3, +0.6, +3.1 | 25 |
| trim_high | pass | 8,056 | centring | 0.47 | -0.9, +1.2, -2.3, -3.5 | 25 |
| trim_low | pass | 8,824 | centring | 0.46 | +3.4, +4.3, -5.0, +1.9 | 26 |
| slow_trim_high | pass | 8,128 | centring | 0.47 | +1.7, -3.4, +2.3, -0.8 | 23 |
| slow_trim_low | pass | 7,984 | centring | 0.47 | -0.6, -3.5, -0.7, -2.2 | 21 |

In dac_range the centres of i_low, i_high and q_high lie beyond the DAC, and those slicers stop at their end codes. The 5 mV limit applies to slow_offset and slow_steps only. In the other cases the midpoint between two found edges lands up to 5.7 mV from the centre (form3, i_low). A training case takes 20 to 30 s of CPU, and the reset and trim time-out cases a few seconds, so those two also run in pytest.

## Physical flow

The logic is placed and routed by the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform. `flow/run` (or `make flow`) runs the whole flow from the RTL, times the routed logic at the slow and fast corners and prints `setup_slack_ns`, `hold_slack_ns` and `drc_violations` as its last lines. It stops with no figures when a stage fails, a result is missing, or the constraints name an object that does not exist. Everything it writes stays under build/flow. `make logic-picture` draws doc/logic_layout.png from the final GDS with KLayout.

Yosys reads rtl/*.sv with read_slang (SYNTH_HDL_FRONTEND = slang) and flattens the hierarchy, so registers keep flat names such as `gearbox.reset_stages[0]$_DFF_NP1_`. flow/config.mk holds the settings that differ from the platform's:

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow (1.08 V, 125 C), fast (1.32 V, -40 C) | with one corner the flow repairs only that one |
| HOLD_SLACK_MARGIN | 0.05 ns | hold is repaired with a little to spare at both corners |
| CORE_UTILIZATION, PLACE_DENSITY | 45%, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | flow/tracks.tcl | tracks on the cells' grid, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 on Metal2 to Metal5 |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |
| NUM_CORES | 4 | half the machine, beside the lane benches in CI, where signoff starts the flow last |

### Constraints

flow/pam4rx_logic.sdc names only ports and leaf registers. Both clocks come from div_cmos, from one clock and one reset, so they are related and every path between them is timed. Every cell and net delay is derated by 5%, 0.95 early and 1.05 late.

| Clock | Port | Period | Rising edge |
|---|---|---|---|
| clk250 | clk250 | 4 ns | 0 |
| clk125 | clk125 | 8 ns | 0, with every other clk250 rising edge |

Port budgets count from the clock edge at the logic's own port, since deser8 and the register host are clocked ahead of the logic's clock tree. Inputs are driven by sg13g2_buf_4 and outputs carry 10 fF.

| Ports | Clock | Max | Min | Note |
|---|---|---|---|---|
| rx_word | clk250 rising | 1.659 ns | 0.349 ns | deser8 output delays at slow and fast (doc/cmos.md), captured on the falling edge |
| reg_address, reg_write, reg_write_data | clk125 | 3.2 ns | 0.2 ns | 40% of the period |
| reg_read_data, done, locked | clk125 | 3.2 ns | 0 | |
| code_i_low to code_q_high, trim, ctle_code | clk125 | 4.0 ns | 0 | multicycle 8 for setup, 7 for hold |

The exceptions are these:

- The code, trim and CTLE outputs drive DACs and the CTLE, not registers. The sequencer counts nothing for SETTLE = 8 word clocks after it changes a code, so these paths get eight clk125 periods (multicycle 8 for setup, 7 for hold).
- Reset is asserted asynchronously. Its paths carry only a bound of 4 ns (set_max_delay with -ignore_clock_latency), which covers recovery at every flop, and no removal check.
- The first stage of each reset synchroniser (`gearbox.reset_stages[0]` on the falling edge of clk250 and `clk125_reset_stages[0]`) is released at any time against its own clock, so the path from reset to it is false. The other stages load their reset value at the release, and every other flop takes its reset from a second stage, so those releases are timed as ordinary recovery paths.

### Results

The figures come from the routed logic, in the run of `flow/run` on commit d0702f7 (the RTL of 4edb5b3 with the constraints above). After the flow, flow/timing.tcl opens 6_final.odb in one OpenROAD session for each corner, with that corner's Liberty, the flow's own RCX parasitics (6_final.spef, one extraction with the platform's rules for both corners), the committed SDC with its derate and propagated clocks. A slack is the worst over every path group, including recovery and the reset bound. The violations are the detailed router's last count, which must agree with its report. The rx_word delays are the slow corner's greatest and the fast corner's least, and both corners are timed against both, which is pessimistic at each.

| Figure | slow | fast |
|---|---|---|
| Worst setup slack | 0.588 ns | 0.480 ns |
| Worst hold slack | 0.210 ns | 0.084 ns |
| Worst setup slack from a clk125 register | 1.625 ns | |

| Figure | Value |
|---|---|
| Violations after detailed routing | 0 |
| Cells, without fill | 11,524 (1,815 flip-flops, 496 clock buffers) |
| Cell area | 206,887 um2, 50% of the core |
| Die | 679 x 679 um |
| Wall time, CPU time, two threads | 1,343 s, 2,501 s |
| Wall time, CPU time, four threads (run of 2a4f613, the same figures) | 880 s, 2,705 s |

The worst setup path at both corners is an rx_word input to its falling-edge flop (`rx_word[22]` to `gearbox.newer_word[22]`). It has half a clk250 period less the slow deser8 delay of 1.659 ns, and it gains the clock tree's latency at the capture flop. The least hold slack is in the pairing from `gearbox.raw_word` to the decoder at fast, 0.084 ns, with the flow's hold margin of 0.05 ns spent. From a clk125 register the worst setup path at slow is the pairing of the falling-edge words into `gearbox.raw_word`, which has half a period.

Before routing, on 3_place.odb with placement parasitics (estimate_parasitics -placement with the platform's layer RC), ideal clocks and the committed SDC at slow, every path that starts at a clk125 register had at least 2.545 ns of setup slack (`prbs_checker.reference_state`), and every path from the sequencer's stage and step registers at least 2.816 ns. The worst path over all was then an rx_word input at -0.097 ns, which gains the tree's latency only once the tree is built (0.487 ns after clock tree synthesis, 0.485 ns after global routing, from the flow's metrics).

Both corners use the same nominal parasitics, because the platform's RCX rules hold one corner. The rx_word delays hang on the route estimate of doc/cmos.md, and the lane does not yet load div_cmos's clk250 output with the logic's clock input (signoff/pending).
