* ticab_trimdac carry check
.param level = 0.33
.param ib = {vdd < 4.75 ? 0.95u : vdd > 5.25 ? 1.18u : 1.04u}
.csparam vsupply = {vdd}

* Bias current as ticab_bias delivers it at the corner's supply, and the summing stage's pbot level
vvdd vdd 0 {vdd}
iib vdd ib_dac {ib}
vleft pbot_l 0 {level}
vright pbot_r 0 {level}

* Trim lines at 0 V or VDD, set for each code below; normal mode, the half step dumped to VDD
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt0_b t0_b 0 {vdd}
vt1_b t1_b 0 {vdd}
vt2_b t2_b 0 {vdd}
vt3_b t3_b 0 {vdd}
vt4_b t4_b 0 {vdd}
vt5_b t5_b 0 {vdd}
vcal cal 0 0
vcal_b cal_b 0 {vdd}
xdac pbot_l pbot_r t0 t1 t2 t3 t4 t5 t0_b t1_b t2_b t3_b t4_b t5_b cal cal_b ib_dac vdd 0 ticab_trimdac

.options noopiter
.control
set num_threads=1
let steered = vector(64)
let code = 0
foreach b5 0 1
  foreach b4 0 1
    foreach b3 0 1
      foreach b2 0 1
        foreach b1 0 1
          foreach b0 0 1
            let high = $b0 * vsupply
            let low = vsupply - high
            alter vt0 dc = $&high
            alter vt0_b dc = $&low
            let high = $b1 * vsupply
            let low = vsupply - high
            alter vt1 dc = $&high
            alter vt1_b dc = $&low
            let high = $b2 * vsupply
            let low = vsupply - high
            alter vt2 dc = $&high
            alter vt2_b dc = $&low
            let high = $b3 * vsupply
            let low = vsupply - high
            alter vt3 dc = $&high
            alter vt3_b dc = $&low
            let high = $b4 * vsupply
            let low = vsupply - high
            alter vt4 dc = $&high
            alter vt4_b dc = $&low
            let high = $b5 * vsupply
            let low = vsupply - high
            alter vt5 dc = $&high
            alter vt5_b dc = $&low
            op
            let steered[code] = i(vright) - i(vleft)
            let code = code + 1
          end
        end
      end
    end
  end
end

* Step from the ends, and the error of every step across a carry into bit 2 or above
let step = (steered[63] - steered[0]) / 63
let step_na = step * 1e9
let carry_error_steps = 0
let dnl_steps = 0
let code = 0
while code < 63
  let error = abs((steered[code + 1] - steered[code]) / step - 1)
  if error > dnl_steps
    let dnl_steps = error
  end
  if (code + 1) % 4 = 0
    if error > carry_error_steps
      let carry_error_steps = error
    end
  end
  let code = code + 1
end
print step_na carry_error_steps dnl_steps
.endc
.end
