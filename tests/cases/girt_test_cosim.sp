girt_test in d_cosim with digital stimulus

* Library from rtl/build_cosim.sh, whose output folder is in GIRT_COSIM_DIR
.include $GIRT_COSIM_DIR/girt_test_cosim.inc
.include ../../benches/girt_test_logic.cir

xlogic clk rst_n test outp tout tvalid girt_test

* 500 MHz clock, falling edge k starts at 1 ns + k * 2 ns
vclk clk 0 PULSE(0 1.2 0 50p 50p 0.95n 2n)
vrst rst_n 0 PWL(0 0 4.5n 0 4.55n 1.2)

* test high for frames 0 to 4, low across frame 5, high again for two frames
vtest test 0 PWL(0 0 10.3n 0 10.35n 1.2 801.3n 1.2 801.35n 0 900.3n 0 900.35n 1.2)

* Decisions change 0.5 ns after each strobe. The pattern repeats every 64
* strobes with 37 ones, so every 64-strobe window counts 37 (0100101, which
* reads 82 if the bit order is reversed). Then all ones (64) and all zeros (0).
vpattern pattern 0 PULSE(0 1.2 1.5n 20p 20p 73.98n 128n)
bdec outp 0 V = time < 431.5n ? v(pattern) : (time < 800n ? 1.2 : 0)

.control
set num_threads=1
save tout tvalid
tran 10p 1200n 0 20p
linearize tout tvalid

* Read tout and tvalid at the start of each falling clk edge, 1 ns + k * 2 ns,
* before that edge can change them. Strobe k here reads the bit driven since
* edge k - 1. test rises before edge 5 and passes the synchroniser, so the
* first frame counts at edges 7 to 70 and its MSB is read at strobe 71.
compose expected_start values 71 142 213 284 355 516 587
compose expected_count values 37 37 37 64 64 0 0
let errors = 0
let frames = 0
let run = 0
let value = 0
let first = 0
let k = 1
while k lt 595
  let index = 100 + 200 * k
  let valid = tvalid[index] gt 0.6
  let bit = tout[index] gt 0.6

  if valid
    if run eq 0
      let first = k
      let value = 0
    end
    let value = 2 * value + bit
    let run = run + 1
  else
    if bit
      echo girt_error tout high without tvalid at strobe $&k
      let errors = errors + 1
    end
    if run gt 0
      echo girt_frame $&first $&value $&run
      if run ne 7
        echo girt_error tvalid high for $&run strobes from strobe $&first
        let errors = errors + 1
      end
      if frames lt length(expected_start)
        let want_start = expected_start[frames]
        let want_count = expected_count[frames]
        if first ne want_start or value ne want_count
          echo girt_error frame $&frames expected at strobe $&want_start with count $&want_count
          let errors = errors + 1
        end
      else
        echo girt_error unexpected frame at strobe $&first
        let errors = errors + 1
      end
      let frames = frames + 1
      let run = 0
    end
  end
  let k = k + 1
end

if frames ne length(expected_start)
  echo girt_error $&frames frames instead of 7
  let errors = errors + 1
end
if errors eq 0
  echo girt_result pass
else
  echo girt_result fail $&errors
end
.endc

.end
