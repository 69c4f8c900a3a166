// Time of half-clock sample i after the release, which is the rising edge
// that starts clock 8. Sample pair m is the falling edge of clock 9 + m and
// the rising edge that starts clock 10 + m. The counter reads the pair
// through its synchronisers at the end of clock 11 + m, up to clock 318.
function automatic real sample_ns(input int index, input real high_share);
  return (index / 2 + 1 + ((index % 2 == 0) ? high_share : 1.0)) * CLOCK_NS;
endfunction

// A done line is high before clear_ns (held from the last frame) and after
// rise_ns. It arms at its first low sample and fires at the first high
// sample after that. SAMPLES stands for never.
function automatic bit line_high(input real time_ns, input real rise_ns, input real clear_ns);
  return time_ns < clear_ns || time_ns > rise_ns;
endfunction

function automatic int arm_sample(input real rise_ns, input real clear_ns, input real high_share);
  for (int index = 0; index < SAMPLES; index++)
    if (!line_high(sample_ns(index, high_share), rise_ns, clear_ns))
      return index;
  return SAMPLES;
endfunction

function automatic int fire_sample(input real rise_ns, input real clear_ns, input real high_share);
  for (int index = arm_sample(rise_ns, clear_ns, high_share) + 1; index < SAMPLES; index++)
    if (line_high(sample_ns(index, high_share), rise_ns, clear_ns))
      return index;
  return SAMPLES;
endfunction

// Each sample after both lines have armed adds one while only the signal
// line has fired and takes one off while only the reference has. The
// count moves one way in a frame, so clipping the total at 0 and 511 is
// the same as saturating at every clock.
function automatic int reference_count(input real sig_rise_ns, input real sig_clear_ns,
                                       input real ref_rise_ns, input real ref_clear_ns,
                                       input real high_share);
  int sig_fired;
  int ref_fired;
  int start;
  int total;

  sig_fired = fire_sample(sig_rise_ns, sig_clear_ns, high_share);
  ref_fired = fire_sample(ref_rise_ns, ref_clear_ns, high_share);
  if (sig_fired >= SAMPLES || ref_fired >= SAMPLES)
    return PRESET;
  start = arm_sample(sig_rise_ns, sig_clear_ns, high_share);
  if (arm_sample(ref_rise_ns, ref_clear_ns, high_share) > start)
    start = arm_sample(ref_rise_ns, ref_clear_ns, high_share);
  total = PRESET;
  if (ref_fired > sig_fired)
    total += ref_fired - ((sig_fired > start) ? sig_fired : start);
  else
    total -= sig_fired - ((ref_fired > start) ? ref_fired : start);
  return (total < 0) ? 0 : (total > 511) ? 511 : total;
endfunction

// An edge within GUARD_NS of a sample would race the clock in simulation.
function automatic bit near_sample(input real time_ns, input real high_share);
  for (int index = 0; index < SAMPLES; index++)
    if (time_ns > sample_ns(index, high_share) - GUARD_NS
        && time_ns < sample_ns(index, high_share) + GUARD_NS)
      return 1'b1;
  return 1'b0;
endfunction
