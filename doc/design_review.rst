Design review
=============

Before design work the plan was checked against concrete cases (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the run time of the longest simulation), and only
faults that a case could show were kept (R1 to R10). A second reading of the plan added five cases
(S1 to S5), a review of the first closed loop six more (RV1 to RV6), a review of the corners and
the model six more (RV7 to RV12), and a review of the load-bias hold, made from the requirements, the
plan and the change alone, three more (RV13 to RV15). The table keeps each
failing case, its severity, the fix, and the test or run that covers it. "Not built yet" means the
test is planned and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With R2·C1 of 480 ns (690 ns at ss) and about 33 ps of held error per millivolt on C1, a
       mid-window preset up to 70 mV from the lock voltage needs 1.8 to 2.5 µs to settle.
     - high
     - The settling run finds the corner's band and lock voltage on the transistor ring to within
       2 mV and starts C1 and C3 there. The pump has three preset taps, and the start-up budget
       allows 3·R2·C1.
     - ``settle`` and ``cycles`` benches at every corner (rows lock_typical, lock_corners and the
       cycles rows), and the model's cold start with the logic at every corner (row cold_start).
       The preset charges C1 directly, and the bias phase lasts until C1 has reached the mid tap
       (design note "Pump preset taps and settling").
       Those lock rows time a 250 ps step from the lock voltage; the closure from a tap, decaying
       with R2·C1, is timed only in the cold start.
   * - R2
     - A chopped one-bit comparator with 14 mV of offset stalls the duty counter about 2 % from 50 %.
     - high
     - The duty loop converges once in each chop phase and averages the two codes. The step halves
       at each reversal, and a time-out ends in duty_fail.
     - ``logic`` bench: plain cases duty_converge, duty_offset_over_step, duty_trip_near_top,
       duty_trim_at_limit and duty_timeout, and closed-loop cases duty_large_offset and trim_limit.
       The ``duty`` bench over 20 seeds (row duty_after_trim).
   * - R3
     - A count-only lock detector declares lock on a loop that slips by 0.5 %.
     - high
     - The PFD gives ``pwin`` each reference cycle. Lock needs 64 in-window cycles and an exact count.
     - ``settle`` bench counts ``pwin`` high after settling (transistor PFD). ``logic`` bench:
       plain cases no_lock_slip_0p5pct, no_lock_slip_1pct, loss_on_8_pwin, hold_on_7_pwin and
       lock_timeout, and closed-loop cases slip_0p5pct, slip_1p0pct and relock.
   * - R4
     - Three counts cannot choose among eight bands, and band 0 or 7 is chosen without a count.
     - medium
     - A confirming count of the chosen band, and one more at the window edge for band 0 or 7.
     - ``logic`` bench: plain cases search_band0, search_band0_edge, search_band7,
       search_nearest_above, search_nearest_below, search_above_band7 and search_below_band0, and
       closed-loop cases target_band0, target_band7, target_between_bands, target_above_range,
       target_below_range and the cold starts in modes 0, 1 and 2. The model's cold start at every
       corner.
   * - R5
     - Five trim bits cannot give both ±5 % range at ff and a 0.4 % step at ss.
     - medium
     - A 6-bit trim cell.
     - ``trim`` block bench prints range and step. The duty bench is not built yet.
   * - R6
     - A current loop referenced to one leg copies its noise sixteen times into the ring tails,
       giving 6 to 7 ps of jitter.
     - high
     - A 32-leg reference tail, I_fix low-passed below 100 kHz, 2 mW for bias.
     - Built in ``vi``. The model bench's noise budget by source at every corner (row
       random_jitter, met).
   * - R7
     - Resistor spread breaks band overlap at ss or the range at ff when the currents do not all
       scale with one resistor.
     - high
     - I_fix, I_vi and Icp all come from a voltage across the one resistor kind. Bands of 24 to 53
       legs with a 30 % span.
     - ``ring`` bench at every corner (rows iq_range_low, iq_range_high, band_overlap).
   * - R8
     - One-sigma I/Q terms were added against a worst-of-20 limit.
     - high
     - A 1.2° one-sigma total, repeated input devices in d2c, four instances for every
       delay-setting device.
     - ``iq`` bench over 20 seeds at every corner (rows iq_spacing and iq_failed_seeds), not met:
       the ring's output offset and d2c carry the spread (record "Attempts on iq_spacing").
   * - R9
     - The trim loop on transistors and a 20 ns ring point break the CI time budget.
     - high
     - Short runs for the duty bench, 5 ns ring points, and a timed 20 ns slice before the rest.
       The whole transistor core runs at about 12.6 CPU s per ns, so the lock rows take the
       two-run form: a 1 µs settling run with the oscillator and dividers fitted and behavioural,
       and ten reference cycles on transistors.
     - CI wall time, the slice rate and the settling run's CPU time are recorded in the datasheet.
       The whole transistor settling run is ``make loop-full``, outside CI.
   * - R10
     - Bias loops at 50 MHz and half a reference period of sampling delay push peaking over 2 dB.
     - medium
     - Bias loops at 100 MHz or more, C3 of 4 pF, loop gain held within 0.8 to 1.25 of nominal.
     - ``model`` bench at every corner (rows loop_bandwidth and loop_peaking).
   * - S1
     - The I_fix low-pass (below 100 kHz) reaches only 15 % of its final gate voltage in the 256 ns
       bias-settle phase, so every band count reads low and a good part ends in cal_fail.
     - high
     - While ``bias_fast`` is high, a 32-times copy of the filter's source charged the filter
       capacitor through transistor switches, and was off afterwards (replaced under RV8). A plain switch across the
       filter's resistor was tried first and pulled vref down to 0.20 V, because the capacitor then
       took most of the reference current.
     - ``startup`` bench: the whole core from a supply ramp (rows startup_bias, startup_filter,
       startup_ring). The sequencer holds ``bias_fast`` for 288 reference cycles, three times the
       slowest bias settling of that bench and long enough for the preset (``logic`` bench case
       bias_fast_steps).
   * - S2
     - A ``pwin`` that samples only ``up`` cannot see an early feedback clock, so lock is declared
       with about 1 ns of error.
     - high
     - A second flip-flop samples ``dn`` delayed by the window on the undelayed reference edge, and
       ``pwin`` is the OR of both.
     - ``pfd`` block bench with feedback leading and lagging.
   * - S3
     - The I/Q bench starts at d2c with a balanced drive, so ring and trim-cell mismatch, about
       1.5° one sigma, is left out.
     - high
     - The iq bench is driven from the ring with its mismatch on, includes the trim cells at mid code,
       and measures at clk_i and clk_q.
     - ``iq`` bench over 20 seeds at every corner, driven from the ring with its mismatch (row
       iq_spacing, not met).
   * - S4
     - The feedback divider has no reset, and a Johnson counter powered up in an unused state runs at
       the wrong ratio.
     - high
     - ``divn`` is held in reset while ``en`` is low and returns from every unused state to the count.
     - ``divn`` block bench from unused states at all three ratios.
   * - S5
     - A band chosen just below the target can lock near 0.47 V at 125 °C and then need 0.55 V at
       -40 °C, leaving the pump 0.115 V of headroom.
     - medium
     - The band search chooses the band whose mid-tap frequency is nearest the target, and the drift
       of vctrl over temperature gets a budget.
     - ``logic`` bench cases search_nearest_above, search_nearest_below and target_between_bands.
       ``band_drift`` bench at every corner (row band_drift): the band chosen at -40 °C and run at
       125 °C and the reverse.
   * - RV1
     - Each trim output's rising edge came from a current-starved stage about 88 ps long, so two cells
       at mid code differed by about 10 ps one sigma (11° at 3 GHz).
     - high
     - A new trim cell: the rising edge passes a fixed path of repeated one-fin units, and the bank of
       switched gate capacitors sits only on the falling path, joined by an AOI gate. It has no rate
       reference, so it also starts from a supply ramp at ss.
     - ``trim`` bench over 10 seeds (row trim_iq_delay, at most 0.46 ps) with the range, step and
       monotonic rows. The ``iq`` bench over 20 seeds puts the trim cells' share at 0.27 to 0.39°
       one sigma.
   * - RV2
     - The feedback divider's clock input loaded i alone, about 2° of systematic I/Q error.
     - high
     - A copy of divn held in reset loads q in the core, divn has its own clock buffer, and the div2iq
       dummies copy the latch stages they stand in for.
     - ``div2iq`` bench with the real divider and its copy (rows div2iq_latch_spacing and
       div2iq_output_spacing, within ±0.3°).
   * - RV3
     - d2c and div2iq were run only below the ring's top frequency, and the range rows were read at the
       ring outputs.
     - medium
     - The d2c and div2iq benches measure the ring's top frequency at the corner and run at 1.1 times
       it with the ring's own levels. The ring bench reads the range at i and q with the dividers as
       load, and counts the points where they do not run at half the ring.
     - Rows d2c_top, div2iq_top and ring_divide in the ``d2c``, ``div2iq`` and ``ring`` benches.
   * - RV4
     - The supply pushing row averaged only 30 ns after the step and could not see the 4 µs I_fix
       path.
     - high
     - The reference mirror has a cascode, and the swing target is vref through a 1 µs low-pass that
       bias_fast shorts while the bias settles.
     - ``supply`` bench: 8-cycle averages over 30 ns after a 1 % step each way and the settled shift
       from operating points at both supplies (row supply_pushing).
   * - RV5
     - With en low the released kick detector fought the pull-up on vbp, a steady crowbar.
     - medium
     - The kick detector's pull-up and its output are gated by en.
     - ``standby`` bench: core supply current with en low (row standby_current).
   * - RV6
     - phase_errors accepted a feedback clock at twice the reference rate, and spacing_error_deg read
       a swapped I/Q pair as correct and accepted a period 25 % off.
     - high
     - Edges are paired by count and any rate other than one to one raises. The spacing keeps its
       sign against Q a quarter period ahead of I, and a period more than 2 % off raises.
     - pytest cases in ``tests/test_measure.py`` (twice the rate with rounding both ways, 2/3 and 3/2,
       a swapped pair, a 3 % period error).
   * - RV7
     - With 10 mV one sigma per device, single-instance reference, replica and amplifier devices moved
       I_fix by -42 % to +4 % and the swing by tens of millivolts, so the ring missed its range or
       stopped on many dies at every corner.
     - high
     - Every current and swing setting device is built from repeated instances. The swing target is a
       diode copy of the replica, so the replica diode carries a fixed share of the tail current in
       every band and corner. Pairs and loads were halved to keep the range with a healthy swing, and
       Rfx rose to 480 ohm (design note "Ring range and start under mismatch").
     - ``ring_mismatch`` bench over 20 seeds at every corner (rows iq_range_high_mismatch,
       iq_range_low_mismatch, ring_mismatch_failed_seeds). Band 0 at ff is not met yet, with its
       attempts in the design note "Ring range under mismatch attempts".
   * - RV8
     - The I_fix filter's precharge copy sat up to 95 mV off nfix under mismatch, so releasing
       bias_fast moved I_fix by up to 41 %.
     - high
     - bias_fast shorts Rlp, so Clp charges from nfix itself. Clp is 0.5 pF and Rlp 8 MΩ, so the charge
       fits the bias settle.
     - ``ring_mismatch`` bench, ring tail current with bias_fast high and released over 20 seeds (row
       bias_release_shift), and the ``startup`` bench (row startup_filter).
   * - RV9
     - The ring's noise was taken with a white term fitted below 100 MHz, and common-mode bias noise
       was added as independent sources.
     - medium
     - The output nodes' noise enters at each harmonic of the ring, and vbp, vbn and the segment
       gates through the ring's measured frequency sensitivity, summed in one ``.noise`` run. The
       corrected budget found the swing loop's noise on the loads at 80 to 95 % of the jitter, so the
       loads take a held copy of vbn, and the ring, the decoder and the reference were made quieter
       (design note "Ring bias noise through the swing loop", record "Random jitter attempts").
     - ``model`` bench at every corner (row random_jitter, with the budget by source), pytest cases
       in ``tests/test_noise.py``, and ``make noise-check``, recorded in the design note
       "Seeded-transient check of the ring noise estimate".
   * - RV10
     - The settling run drove its oscillator straight from vctrl, without the bias-loop lags.
     - medium
     - The settling run's oscillator carries the two lags that the model fits, and its last 40
       reference cycles give the static offset, so the static run is gone.
     - ``settle`` bench at every corner (rows lock_typical, lock_corners, static_phase_error). The
       whole-core runs of ``make loop-full`` are recorded in signoff/pending.
   * - RV11
     - Every bench derived its pump code from the Kvco it measured, which the product cannot do.
     - medium
     - One table of eight pump codes, the reset value of the ICP registers, in the logic's package
       (``rtl/fp_pkg.sv``), read by every bench.
     - ``model`` bench at every corner in modes 0, 1 and 2 (rows loop_bandwidth_mode0,
       loop_bandwidth_mode1, loop_peaking_mode0, loop_peaking_mode1 beside the mode 2 rows).
   * - RV12
     - At ff with R and C at +20 % the ring's outputs sat near 0 V and i and q never toggled.
     - high
     - The rebuilt swing target of RV7 keeps the swing there.
     - ``ring`` bench at ff with rscale and cscale 1.2 (rows ring_divide_ff_rc_high,
       iq_range_low_ff_rc_high, iq_range_high_ff_rc_high, band_overlap_ff_rc_high).
   * - RV13
     - The load-bias hold keeps the boosted swing amplifier's vbn when bias_fast falls. The boost's
       own offset and mismatch leave vbl 1.3 mV (tt) to 4.8 mV (ss) off the settled level on the
       nominal die and up to 16.7 mV over 20 seeds, so the ring drifts by 2.8 % (tt), 5.3 % (ss) and
       up to 28 % (ff, seed 115) over the 10 to 23 µs of the hold, after band search and lock.
     - high
     - The release takes two steps: the boost turns off with bias_fast, and a delay node in vi keeps
       Rbl bypassed for 315, 458 and 205 ns more at tt, ss and ff, so the plain loop settles vbn
       with Cbl attached. vbl then opens within 0.11 mV of vbn and the ring moves by at most 0.33 %.
     - Transients of the release at every corner, recorded in the design note "Load-bias hold at
       release and on band changes". Not built yet: a release row of the ``ring_mismatch`` bench
       that compares, per seed, the ring frequency just after release against the settled one.
   * - RV14
     - After release every band change runs with vbl held at the old band's level. At tt, 0.35 V,
       a switch from band 3 reads band 7 30 % high and band 0 28 % low for the next microseconds, so
       the band search picks band 4 where band 5 holds 6 GHz.
     - high
     - The sequencer raises ``bias_fast`` for 16 reference cycles at every band or tap change of
       the search, before the loop closes, and at every relock and mode write, then waits 16 cycles
       with the boost off before it counts. Rbl stays bypassed through each count.
     - ``logic`` bench: plain case bias_fast_steps, and the closed-loop case band_change_bias_fast,
       where the model's held vbl reads band 7 40.6 % high and band 0 25.4 % low without the boost
       and within 0.02 % with it (development run at tt), beside the cold starts, mode write and
       relock cases.
   * - RV15
     - The model's hold is a lag on vctrl alone, started settled, with no band input and no offset
       at release, so the cold start and the logic bench would show a clean lock where the
       transistors drift. It is faithful for small vctrl steps (0.1 degree of phase at crossover).
     - medium
     - vbl is its own state in the closed-loop model. Its target follows the band and vctrl, it
       tracks through the bypass while ``bias_fast`` is high and for the release delay after, and
       through Rbl·Cbl after that, and the ring hears it through the measured load-bias
       sensitivity.
     - The model's cold start at every corner (row cold_start), and ``make coldstart-long``, the
       same cold start run on for 70 µs until the hold has settled, recorded in the datasheet: lock held
       at every corner with no loss, vctrl moved by 16.4, 3.0 and 2.6 mV after ready at tt, ss and
       ff, and the largest edge error after the first lock claim was 50, 85 and 9 ps.
