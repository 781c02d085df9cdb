Design review
=============

The table below holds every finding of the design reviews and of the build of the first release, one row per finding. The findings of *Design review of the first release* are fixed in the architecture. Its three readers looked for faults of ordinary operation (O), of limits, errors and mode changes (L), and of budgets (B). A fault that two readers found is one row with both ids. The rows G, S and C were found while the gate resistance, the sizing and the coil generators were built, the rows R in the review after the first cells, the four cases in a second review of the architecture, the rows N and V in the review after the third landing, the rows K while the own layout checks were built, the rows P while the bias block was built, the row X in the review after the sixth landing, and the rows Z while the LNA's design was closed on its schematic and in a review of it. Equation numbers refer to *Low-Noise Amplifier Design With Dual Reactive Feedback for Broadband Simultaneous Noise and Impedance Matching*.

Most of the parts that carry the fixes are not built yet, so most rows are open. Each open row names the part whose issue builds the fix, and the test or run that must show it. When you build one of these parts, take its rows as requirements. A row is closed when its test or run passes on the part that carries the fix, and its status then names that run. A row that is closed for one part and open for another says both.

The severity of the O, L and B rows is the one that *Design review of the first release* gives. Every other row is graded from its failing case. It is high where a specification row or the sign-off would be read wrong, medium where a figure is off but another check would see it, and low where only a report or a document is wrong.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 7 24 7 22 22 18

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Status
   * - O1, L2, B3
     - vcas at 0.9 V leaves M2 in triode and short of its 3 mA.
     - high
     - vcas comes from a replica stack at Vgs3 + Vdsat2 + 50 mV at the worst corner.
     - The sizing report's headroom table at three corners, and the dc bench's VDS minus VDSsat of M1N, M1P, M2 and M3 at every corner and crossing.
     - Closed in the sizing (M2 keeps 50.7 mV at slow_hot with stage 2 at 100 fingers, ``make sizes``, 2026-12-24) and on the bias schematic, whose stage bench prints VDS minus VDSsat of M1N, M1P, M2 and M3 at the nine points and three supplies, 84 mV at least (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24). The same holds on the bias block's extracted netlist, and at its crossings the least is 55 mV, at ss with bcs, 85 C and 1.08 V (``signoff sim blocks/bias/crossings.toml``, 2026-12-24, ``doc/bias.md``). Closed on the LNA schematic, whose dc bench reads 102 mV at least, on M2 at fast_cold (``signoff run signoff/lna.toml`` on the schematic, 2026-12-24, ``doc/lna.md``). Open for the LNA's crossings and layout.
   * - O2
     - Ld carries the inverter output voltage to the gate of M2.
     - high
     - A MIM coupling capacitor Cc of at least ten times Cgs of M2 sits between Ld and the gate of M2.
     - The sizing report's stage-2 current, and the schematic operating point with the M2 current within 10% of 3 mA.
     - Closed in the sizing, where M2 carries 3.01 to 3.03 mA through its own bias with Cc of 970 fF in place (``make sizing``, 2026-12-23). Closed on the LNA schematic, where M2 carries 2.99 to 3.14 mA through Cc of 5.19 pF (``signoff run signoff/lna.toml`` on the schematic, 2026-12-24, ``doc/lna.md``). Open for the layout.
   * - O3, L4
     - The own extraction writes the same netlist when the secondary is cut.
     - high
     - The netlist and the coupling cards are built from the coils that the kit's deck finds, and a coil that is not found is not written.
     - ``cut_not_written``, ``cut_no_card`` and ``cut_ngspice_runs`` in ``tests/test_extract.tcl`` on the sample transformer with its underpass cut, and the fault ``secondary_opened_s11`` passing clean, failing patched and not crashing.
     - Closed for the coil cells, where ``models/extract.tcl`` writes only the coils that the deck finds, and a coupling card only when both coils of a transformer were found. Open for the LNA's extraction and its fault, which must open the secondary in a lead (C1).
   * - O4
     - The sign of the coupling card is not tied to the drawn winding.
     - medium
     - M is a Neumann integral over the centre lines walked from LA to LB, and the card carries its sign.
     - ``mirror_flips``, ``reverse_first_flips`` and ``reverse_second_flips`` in ``tests/test_mutual.tcl``, ``side_ccw``, ``side_cw``, ``concentric_ccw`` and ``concentric_cw`` in ``tests/test_transformer.tcl``, the coupling bench, and Re{Zin} at 5.4 GHz rising with k.
     - Closed for the generators. The coupling bench reads k = +0.029315 at typical through the extraction of a transformer whose secondary is drawn clockwise (``signoff run signoff/coupling.toml``, 2026-12-24). Closed for the sign on the closed LNA schematic (``blocks/lna/study/coupling.txt``, 2026-12-24): with the card's sign reversed S11 at 5.4 GHz reads -0.62 dB and mu falls to -1.45 at fast_cold, against -24.52 dB and a least mu of 1.000 as drawn. Re{Zin} at the pad does not rise with k, because the ladder transforms it (58.9 to 58.0 ohm at typical, 55.8 to 59.1 ohm at fast_cold from k to 1.5 k); S11 and mu stand in as the check of the sense. Closed on the schematic; open for the layout's extraction.
   * - O5, L3
     - NF is read with the source away from 290 K and with the load's noise counted.
     - medium
     - The source and the load are noiseless, and the post script computes F = 1 + vn^2 / (4 k 290 K Rs) from the input-referred noise.
     - A 3 dB pad reads 3.07 dB at 27 C and 3.48 dB at 85 C within 0.02 dB, and the fit agrees with the ``.sp`` NFmin at 3.6 GHz within 0.05 dB.
     - Closed for the noise bench. A 3 dB pad reads 3.0856 dB at 27 C and 3.4928 dB at 85 C, the hand values, and the Lane fit of the amplifier's input stage at 3.6 GHz gives NFmin 1.000 dB against 1.0003 dB from ``.sp`` referred to 290 K (``tests/test_lna_noise.tcl``, 2026-12-24). On the LNA schematic the fit and ``.sp`` agree within 0.001 dB on NFmin at three frequencies and three corners (``blocks/lna/study/noise_parameters.txt``).
   * - L1
     - No rppd reference of the form V/R with a fixed V stays within 10%.
     - high
     - A reference that is flat in temperature and follows the process corner (case 3).
     - The ``iout`` bench at three corners and three supplies, with the crossings recorded.
     - Closed on the schematic. A VGS/R reference with its sense device near the zero-temperature-coefficient point, held by an amplifier, keeps both outputs within 3.03% at the three corners and three supplies, and at all nine points of case 3 (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24). Three attempts are recorded in ``doc/bias.md``. Closed for the layout: on the extracted netlist the rows hold at 3.03% at worst (``signoff run signoff/bias.toml``, SIGNOFF PASS, 2026-12-24). The crossings are recorded in ``doc/bias.md`` and miss, as V5 gives. Since the Banba core of X1 was added the rows hold at 8.31% at worst on the extracted netlist (same command and date).
   * - L5
     - The hand Re{Zopt*} is off by a factor of two, and a halved input width hardly moves NF.
     - high
     - The input is sized from simulated noise parameters, and a third input-width fault is added at ``spec:noise_match``.
     - The agreement line of ``sizing/report.txt``, and the three input-width faults in CI.
     - Closed for the sizing, where the hand Re{Zopt*} is 8.3% under ``.sp`` at 2.4 GHz, the pick's frequency (``make sizes``, 2026-12-24). On the closed schematic two input-width faults are caught: the halved pair reads S11 -4.45 dB and NF minus NFmin 1.40 dB at slow_hot. The third is not: NF rises by 0.75 dB to 3.99 dB, within the row (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``). Open for ``input_width_halved_nf``, listed in ``signoff/pending`` with its figure.
   * - B1
     - Lg is a third of the eq. 22 value, and C1 is drawn in series.
     - high
     - Lg and C1 start from eq. 22 with the simulated Cgs + Cgd, C1 is placed across L1, and the ladder is then fitted on the simulated input (Z1).
     - ``plan_c1_in_series_fails`` and ``plan_lg_2nH_fails`` in ``tests/test_sizing.tcl``, which fail the plan's values, and the noise bench at tt.
     - Closed. The fitted ladder is L1 4.27 nH with C1 683 fF across it and Lg 2.47 nH (``make sizes``, 2026-12-24). On the closed schematic at tt NF is 2.55 dB at worst, and NF minus NFmin 0.31 dB (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``).
   * - B2
     - k and M are two to five times too large, and the risk was stated in the wrong sense.
     - high
     - M is taken from eq. 31 with Cgs alone, and the transformer is drawn side by side at the spacing that the mutual-inductance calculation gives.
     - The Neumann integral against Maxwell's and Grover's formulas at three spacings each in ``tests/test_mutual.tcl``, the ``transformer_for`` cases of ``tests/test_transformer.tcl``, and S11 at tt.
     - Closed for the sizing, with M of 0.1522 nH and k of 0.0824 (``make sizes``, 2026-12-24). Closed for the transformer generator; the LNA's transformer is concentric, Lg of two turns around Ld of four turns at 6.32 um, k = -0.082442 (P2). Closed on the schematic: S11 at tt reads -20.32 dB at worst (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``). Open for the layout.
   * - B4
     - NF at slow_hot is read low because the coil resistance lacks tc1 and the high sheet.
     - high
     - The coil model's resistance carries tc1 and the high sheet, and the NF budget is set at slow_hot.
     - ``hot_high_ratio``, ``factor_85`` and ``heat_alone`` in ``tests/test_spiral.tcl``, the R cases at 85 C of ``tests/test_inductor_model.tcl`` in ngspice, and the noise bench at slow_hot.
     - Closed for the sizing's budget, which takes the drawn coils at 1.59 times typical and reads 3.51 dB (``make sizes``, 2026-12-24). Closed for the coil model, whose resistance at 85 C is 1.20 times typical from tc1 and 1.59 times with the high sheet. Closed on the schematic, where the noise bench at slow_hot reads 3.24 dB at worst (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``), and at the crossings with the low sheet at 85 C and the high sheet at -40 C (``blocks/lna/study/closure.tcl -crossings 1``, 2026-12-24). Open for the layout.
   * - B5
     - The CI time figure is not built up from runs.
     - medium
     - Every bench prints its run time, and a table built from those times must total at most 50 minutes on two cores.
     - ``doc/ci_time.md`` from timed runs under ``taskset -c 0,1``, at most 50 minutes in all.
     - Open until the LNA's linearity bench and layout exist. ``doc/ci_time.md`` holds 517 s on two cores with the LNA's schematic benches, the sizing's ladder fit and the three input-width faults (clean-clone run of 2026-12-24 at 43c6f5d).
   * - G1
     - The kit model adds its 40 ohm ``rgo`` once per instance, so M1N written as one instance with ng=40 has 41.0 ohm of gate resistance, while the extracted layout (40 single-finger instances) has 2.0 ohm.
     - high
     - ``rg`` is the extracted form's figure, and RF devices are written one finger times m, in the sizing decks as well.
     - ``one_instance_rgo_once`` in ``tests/test_gate_resistance.tcl``, and ``schematic_GN``, ``schematic_GP`` and ``caught_ng40_*`` in ``tests/test_rf_instances.tcl``.
     - Closed.
   * - G2
     - The kit's MOS subcircuits pass ngcon=2 to the card whatever the drawing, so an array drawn with one gate end is simulated after extraction as contacted at both ends.
     - high
     - None in the kit's subcircuit, which cannot simulate one end. The LNA's RF devices are drawn with both ends, and ``rg`` of a one-end array is the card's figure with one contact.
     - Read from the kit's low-voltage MOS subcircuits. Every both-ends card run in ``tests/test_gate_resistance.tcl`` checks the subcircuit against the card at ngcon=2.
     - Open, for the LNA layout.
   * - S1
     - ngspice's ``.sp`` refers NF, NFmin and Rn to the circuit's temperature, not to 290 K, so a 3 dB pad reads 3.01 dB at 85 C where 3.49 dB is right.
     - medium
     - Rn and Fmin - 1 are scaled by T/290 K.
     - ``pad_nf_at_290K_27`` and ``pad_nf_at_290K_85`` in ``tests/test_sizing_sim.tcl``.
     - Closed for the sizing. Closed for the LNA's noise bench, whose fit agrees with ``.sp`` NFmin scaled to 290 K within 0.001 dB (``blocks/lna/study/noise_parameters.txt``, 2026-12-24).
   * - S2
     - The sizing's noise budget at slow_hot and 5.4 GHz is 4.91 dB, over the 4.5 dB limit, mostly from noise mismatch. Zopt has a Q of 2.2 to 2.4, and Lg resonates at 3.6 GHz by eq. 22.
     - high
     - The pair is picked at the lower band edge and the ladder is fitted on the simulated input for the least S11 with NF minus NFmin and NF bounded (Z1).
     - The noise budget of ``sizing/report.txt`` (``make sizing``, 2026-12-23), and the noise bench at slow_hot.
     - Closed on the schematic. The budget reads 3.51 dB (``make sizes``, 2026-12-24), and the schematic 3.24 dB at slow_hot and 5.4 GHz with NF minus NFmin 0.39 dB at worst (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``). Open for the layout.
   * - S3
     - A stage-1 mirror diode of one 2 um finger gives 3.43 mA at typical where the pair is sized at 3 mA, because it does not match M1N's 6 um fingers.
     - medium
     - The bias block's mirrors are unit-matched.
     - The stage-1 current of the sizing report and of the primitives' stage-1 bench.
     - Closed on the schematic. Stage 1's mirror device is two of M1N's 6 um fingers in a loop that holds its drain at the inverter's output, and stage 1 runs at 3.00 to 3.19 mA at the nine points and three supplies (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24). Open for the layout.
   * - R1
     - A random draw of twelve geometries (seed 72031) had ten outside 25% of the card's gate resistance, all above it, because the generator mixed the card's sheet values with the drawn length and its own contact terms.
     - medium
     - ``rg`` is the card's closed form for the extracted array, and ``rg_drawn`` is the physical estimate beside it.
     - The fixed list of 28 geometries in ``tests/cases/gate_resistance/geometries.txt``, which holds the twelve, against the simulated card within 10% in ``tests/test_gate_resistance.tcl``.
     - Closed. Every geometry agreed, the worst by 3.8e-13 (run of 2026-12-23).
   * - R2
     - Signoff's Magic extraction writes one instance per finger and no ``rfmode``, so the kit's subcircuit selects the quasi-static card, which keeps RINT but has no RSHG and no RGO.
     - high
     - Schematics carry ``rfmode=1``, and the own extraction of the LNA must write ``rfmode=1`` on every MOS instance.
     - ``caught_extracted_as_written_*`` and ``extracted_rfmode_*`` in ``tests/test_rf_instances.tcl``. The stage-1 pair as signoff extracted it simulates 0.8349 ohm at GN and 0.0166 ohm at GP, and 2.0080 and 1.1559 ohm with ``rfmode=1``, equal to the card (run of 2026-12-23).
     - Closed for schematics. Open for the own extraction of the LNA, whose rule stands in the reason of the pending row ``mandrel:build:lna_extraction`` because signoff's extraction cannot carry it.
   * - C1
     - The kit's deck joins TopMetal1 and TopMetal2 into one inductor core, so the underpass joins every turn that it crosses. A coil opened between its turns (for example without a bridge) is still found, and only an opening in a lead or in the underpass below its last crossing drops it.
     - high
     - None, because the own extraction cannot see the other openings. The LNA's fault ``secondary_opened`` must open the secondary in a lead.
     - ``bridge_not_written`` in ``tests/test_extract.tcl``, a listed miss, and the cut underpass, which is seen.
     - Open, for the LNA's fault ``secondary_opened``.
   * - C2
     - The deck counts the turns of a coil by its pieces of TopMetal2 and derives the inner diameter from that count, so a spiral with an underpass reads as one turn with d = dout - 2w.
     - medium
     - Each turn is one piece of TopMetal2, bridged to the next on TopMetal1.
     - The sample cells' LVS in ``signoff run signoff/primitives.toml`` (2026-12-23), with the schematics in the deck's form, and the 1% match of the own extraction.
     - Closed. The deck reads w, s, d and nr_r as drawn on every sample coil.
   * - C3
     - Inside an IND marker the deck takes TopMetal1 and TopMetal2 as inductor core, so a port label there names no net and signoff's LVS finds no label for the port.
     - medium
     - The leads go on 4 um past the marker, where the ports are labelled.
     - The coil cells' LVS.
     - Closed.
   * - C4
     - Signoff's ``spice.include`` reaches every run of a configuration, and a coupling card stops every bench whose DUT lacks the named inductors with "coupling to non-existent inductor".
     - medium
     - The transformer's bench has its own configuration, ``signoff/coupling.toml``. The LNA's benches all drive the LNA, so its card fits its configuration.
     - ``signoff run signoff/coupling.toml``, and the stage-1 bench of ``signoff run signoff/primitives.toml``, which passes without the card.
     - Closed for the samples, with SIGNOFF PASS on ``signoff/coupling.toml`` (2026-12-24).
   * - C5
     - Signoff's ``rebuilt`` check reads every ``.lib`` file as Liberty and cannot compare the SPICE model libraries.
     - medium
     - None in signoff. ``make models`` rebuilds both libraries and fails on a difference in its stead.
     - The ``models`` stage of ``make views``, and ``rebuilt_inductor2.lib`` and ``rebuilt_inductor2_high.lib`` in ``tests/test_inductor_model.tcl``.
     - Open as the ``tool:`` row ``primitives:rebuilt:models/inductor2*.lib``, which leaves ``primitives`` at SIGNOFF OPEN.
   * - C6
     - The sizing's first-cut coils, in half turns with the leads on opposite sides, have 4% less resistance than the drawn spirals (Lg 4.84 against 5.02 ohm and Ld 6.64 against 6.82 ohm at 5.4 GHz on the typical sheet). The sizing also keeps the high sheet at every corner.
     - medium
     - The LNA schematic takes the drawn coils and the model libraries.
     - ``sizing/report.txt`` and the coil table of ``doc/primitives.md``.
     - Closed for the LNA schematic, whose coils are the generator's spirals simulated with ``models/inductor2.lib`` and the drawn transformer's card (``tests/test_lna_netlist.tcl``, ``doc/lna.md``).
   * - Case 1
     - The coupling card takes its sign from LA to LB, while an extracted coil carries the deck's terminal order.
     - medium
     - Each terminal net that the deck reports for a coil is matched to the drawn LA or LB pin by location, and every coil instance is written in LA, LB order.
     - One coil in both placements (as drawn and mirrored) through extraction and simulation, where the coupling sign must follow the drawing.
     - Built for the coil cells, where ``models/extract.tcl`` writes LA first whichever order the deck reports. The coupling bench reads +0.029315 against the generator's +0.029280 (2026-12-24). The LNA's extraction must keep the rule.
   * - Case 2
     - Coupling between coils outside the transformer is not simulated.
     - high
     - The Neumann integral is run on every pair of placed coils, and a signed coupling card is written for each pair whose two coils were both found.
     - Not named yet. The issue that builds the LNA layout and extraction names it.
     - Not built yet.
   * - Case 3
     - The T^0.5/R reference cancels the resistor spread only where slow is paired with hot and fast with cold.
     - high
     - The voltage across rppd must be nearly flat over temperature and follow process, for example through a VGS term that rises at ss.
     - The ``iout`` figure within the 10% limit at typical, at ss with wcs and at ff with bcs, each at -40 C and at 85 C, in addition to the specification's corners.
     - Not built yet.
   * - Case 4
     - S11 and stability at fast_cold are judged with coils that are too lossy.
     - high
     - The coil model takes the TopMetal2 sheet from the temperature (the high sheet at 85 C, typical at 27 C, the low sheet at -40 C) with tc1 on top. The runs with the high sheet at every temperature stay as extra crossings.
     - ``tests/test_inductor_model.tcl`` in ngspice, and the S-parameter bench at fast_cold.
     - Built. ``models/inductor2.lib`` reads 0.52, 1.00 and 1.59 times typical at -40, 27 and 85 C (``tests/test_inductor_model.tcl``, 2026-12-23), and ``models/inductor2_high.lib`` holds the high sheet. The S-parameter bench is not built.
   * - N1
     - The second noise-parameter table of ``sizing/report.txt`` is headed ``Re_hand Re_sim Im_hand Im_sim`` but holds the hand Re and Im, then the simulated Re and Im. Its ``Re_sim`` at typical and 2.4 GHz read -181.8.
     - low
     - The header follows the values.
     - The ``noise_table_*`` cases in ``tests/test_sizing.tcl``, which read the committed report's table back by its header and fail the old header.
     - Closed. The header reads ``Re_hand Im_hand Re_sim Im_sim`` (``make sizing``, 2026-12-24).
   * - N2
     - The hand Rn leaves out the thermal noise of the card's bulk and well resistances (``rbulko``, ``rwello``), so it reads 2.4% low for single-finger devices and 13.5% low for one multi-finger instance.
     - medium
     - The drain noise is taken from a ``.noise`` run of each device at the frequency of use, which carries the bulk network. The card's closed form of the term is held against that run.
     - The ``bulk_term_*`` cases in ``tests/test_noise_points.tcl``, which hold the card's closed form within 10% of the run's share.
     - Closed. The share is 2.8% of M1N's drain noise and 0.8% of M1P's at typical and 3.6 GHz, and the closed form agrees within 2.5% on all 24 points of the fixed list. The hand Rn of the pair rose from 29.5 to 30.2 ohm at typical and 2.4 GHz, where ``.sp`` reads 30.2 ohm (``make sizing`` and ``tests/test_noise_points.tcl``, 2026-12-24).
   * - N3
     - The induced gate noise was scaled as f squared from the model's 1 kHz figure, so a 2 um-finger NMOS at low current density had Re{Zopt} 21% under ``.sp`` at 2.4 GHz.
     - medium
     - The gate noise and its correlation are taken from the same ``.noise`` run at the frequency of use. The equations still take gm for the transadmittance, which fails where w Cgd nears gm.
     - The fixed list of device points in ``tests/cases/noise_points/``, held against ``.sp`` within 20% on Re{Zopt} and 0.3 dB on NFmin in ``tests/test_noise_points.tcl``. A point that misses is a listed miss.
     - Closed for the pair's current density, where every point agrees within 1.5% and 0.03 dB. The NMOS agrees at every point (worst -3.8% and +0.056 dB). Six PMOS points at a tenth of the density miss at 5.4 GHz, by up to -24.9% and +0.671 dB, and are listed misses (``tests/test_noise_points.tcl``, 2026-12-24). The sizes file moved only in M (0.1925 to 0.1901 nH) and k (0.02965 to 0.02928).
   * - V1
     - At slow_hot the cascode needs vcas of 1.200 V (1.146 V at typical) on a 1.2 V supply, and a replica fed by a PMOS source tops out near 1.05 V. M2 then has -94 mV of VDS minus VDSsat, and S21 at 3.6 GHz falls from 13.0 to 10.2 dB.
     - high
     - Stage 2 is sized so that the vcas it needs plus the source's VSDsat stays 50 mV under VDD (M2 and M3 of 60 to 90 fingers at slow_hot), and Cc and Ld are derived again.
     - The dc bench's VDS minus VDSsat of M2 at every corner and crossing, and S21 at slow_hot.
     - Closed in the sizing and on the bias schematic. Stage 2 is 100 fingers, the least candidate whose vcas need plus the VSDsat of the replica's source stays 50 mV under 1.2 V at every corner (89 mV of margin at slow_hot, ``make sizes``, 2026-12-24). The bias block's replica gives vcas of 0.86 to 1.06 V, and M2 keeps at least 84 mV of VDS minus VDSsat at the nine points and three supplies (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24). At 1.08 V the source has less than its VSDsat (the sizing prints -39 mV of margin at slow_hot). Open for the LNA schematic and S21 at slow_hot.
   * - V2
     - Gate feeds of 20 and 10 kohm cost about 0.35 dB of NF at slow_hot and 5.4 GHz. NF at the gates is 4.19 dB with them against 3.89 dB with 10 Mohm.
     - medium
     - Both feeds are rhigh of at least 200 kohm.
     - The noise bench at slow_hot.
     - Closed in the sizing. Both feeds are rhigh of 200.1 kohm at typical, and the sizing's budget counts their noise (0.008 dB at slow_hot and 5.4 GHz) and Rf's capacitance in the kit's rppd model (``make sizes``, 2026-12-24). Open for the noise bench of the LNA schematic.
   * - V3
     - At ss, -40 C and 1.08 V, a 1:10 unit diode sits at VDS = VGS while M1N sits at the inverter's output, so drain-induced barrier lowering sets the ratio between 8.6 and 10.7 over corners and supplies. Stage 1 then runs at 2.78 mA at slow_hot and loses 1.1 dB of S21 at 5.4 GHz.
     - medium
     - The diode's drain is held at the inverter's output by a replica half-inverter, or ibias1 is set from the simulated ratio.
     - The stage-1 current, printed at every point.
     - Closed on the schematic by the stage-1 loop of ``doc/bias.md``: MD1's drain sits within 45 mV of the inverter's output, and stage 1 runs at 3.00 to 3.19 mA at the nine points and three supplies (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24). Open for the layout.
   * - V4
     - Over 40 seeds at typical, single-finger diodes spread the stage currents to a 3-sigma of 10.4% in stage 1 and 18.3% in stage 2. The mirror row reads the bias outputs at their loads and does not see it.
     - high
     - The diodes are made of several units.
     - The stage currents' 3-sigma, printed beside the mirror row.
     - Partly closed. The diodes are two fingers for stage 1 and four for stage 2, which the current budget allows, and the stage currents' 3-sigma over 40 samples at typical is printed beside the mirror row: 11.9% for stage 1 and 11.3% for stage 2 about means of +2.9% and +2.8% (``signoff run signoff/bias.toml`` and ``signoff sim`` of its benches on the schematic, 2026-12-24), and 11.4% for each about means of +2.8% and +2.7% on the bias block's extracted netlist (``signoff run signoff/bias.toml``, 2026-12-24). With the Banba core of X1 the extracted netlist reads 12.4% and 15.3% about means of -1.6% and -1.9% (same command and date), because the core's mismatch adds to the reference. Halving them would take diodes beyond the budget of 1.0 mA.
   * - V5
     - A reference that follows the process corner holds the nine specification and case-3 points within 3% in ideal form, but reads about +30% at ss with bcs and -25% at ff with wcs. The LNA then draws about 8.2 mA at ss with bcs.
     - medium
     - None in the circuit. These are the expected misses of the crossing run, listed with their figures.
     - The crossing run outside CI.
     - Run on the bias block's extracted netlist (``signoff sim blocks/bias/crossings.toml``, 2026-12-24, ``doc/bias.md``): on VGS/R alone +32.0% at ss with bcs and -25.9% at ff with wcs, and +16.4%, -14.1%, +13.5% and -14.4% at tt with bcs, tt with wcs, and ss and ff with typical passives, with 9.41 mA for block and stages at ss with bcs. With the Banba core of X1 the same run reads +22.8%, -22.1%, +12.9%, -15.3%, +6.4% and -11.9%, and 8.61 mA. The misses stay in ``signoff/pending`` with their figures. Open with X1.
   * - K1
     - The guard rings of ``pmos_8f`` and ``stage1_pair`` left 0.350 um and 0.345 um without a contact next to a corner, over one contact pitch (0.34 um). Magic cut each painted contact strip on a squares grid of its own, so the last cut of a side could stop short of the corner.
     - medium
     - ``mandrel::ring`` paints every contact as a square of its own at exactly the minimum pitch, and widens the ring by less than one pitch so that the contacts fit from corner to corner.
     - The own guard-ring check on every sample cell with a ring, and the contact cases of ``tests/test_ring.tcl``.
     - Closed. Every ring of the eleven cells reads 0.180 um at most (``make checks``, 2026-12-24).

Cases of the second review
--------------------------

A second review of the architecture raised four cases. None of the parts they touch existed then, so the rule of each case is the requirement for the issue that builds that part. Cases 1 and 4 are now built for the coils. Nothing was extracted or simulated at circuit level for these cases, and the only simulation is the rppd deck of case 3. Each paragraph below gives the parts that a case applies to, whether the case held and how it was checked.

Case 1 applies to the own extraction and the coupling cards, which the LNA layout and extraction build. It held, by reading. The kit's KLayout LVS deck sorts an inductor's two ports by the position of their first vertex and does not use the pin names, and the architecture writes each instance from the deck's terminal nets with no step that maps them back to LA and LB. It was not run, because no coil or extraction existed. In the sample transformer that now carries the rule, the primary is drawn counter-clockwise and the secondary clockwise, and the deck lists the secondary's LB first. ``models/extract.tcl`` matches the deck's terminal nets to the nets labelled at the drawn LA and LB ports in either order.

Case 2 applies to the coupling cards and the mutual-inductance calculation, which the LNA layout and extraction build. It held, by arithmetic and reading. With k = 0.02 between L3 (6 nH) and Lg (3 nH), M = 0.02 sqrt(6 x 3) nH = 0.085 nH, which is 42% of the 0.2 nH that eq. 31 asks. The architecture writes cards for transformers only. The value k = 0.02 is an assumption, since no placement exists to compute it from.

Case 3 applies to the bias reference and the ``iout`` bench of the bias block. It held, by simulation and arithmetic. The deck ``doc/cases/rppd_temperature.sp`` shows a corner shift of about 10% from process and under 1% from temperature. The computed current moves by -11.2% and +8.2% at typical, by -19.1% at ss with wcs at -40 C and by +19.9% at ff with bcs at 85 C (see `rppd over corner and temperature`_).

Case 4 applies to the inductor model of the spiral and transformer generators, and to the S-parameter bench at fast_cold. It held, by arithmetic. With the high sheet the coil resistance at -40 C is 1.01 times typical at 27 C. Under the rule it is 0.52 times (see `Coil resistance over temperature`_). The built model takes the sheet linearly between the three corners, with tc1 = 3.53e-3 per kelvin (the kit models' ``Rparasitic`` TC1) on top.

rppd over corner and temperature
--------------------------------

The deck ``doc/cases/rppd_temperature.sp`` runs one rppd resistor (w = 0.5 um, l = 10 um, 0.1 V across it) from each resistor section of the kit at -40, 27 and 85 C. You run it with ngspice in a folder that holds a copy of the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2`` and ``PDK_ROOT=/opt/pdk`` set. It prints the resistance relative to typ at 27 C (5218.1 ohm).

.. list-table:: rppd resistance relative to typ at 27 C
   :header-rows: 1

   * - Resistor section
     - -40 C
     - 27 C
     - 85 C
   * - typ
     - 0.9924
     - 1.0000
     - 1.0094
   * - wcs
     - 1.0888
     - 1.0973
     - 1.1078
   * - bcs
     - 0.8960
     - 0.9027
     - 0.9110

The reference current below was computed from that table for a voltage proportional to T^0.5 (T in kelvin) over the resistor, relative to typical at 27 C. The voltage is taken as free of process spread, and the mirrors are ideal.

.. list-table:: Computed reference current relative to typical at 27 C
   :header-rows: 1

   * - Resistor section
     - -40 C
     - 27 C
     - 85 C
   * - typ
     - 0.888 (-11.2%)
     - 1.000
     - 1.082 (+8.2%)
   * - wcs
     - 0.810 (-19.1%)
     - 0.911 (-8.9%)
     - 0.986 (-1.4%)
   * - bcs
     - 0.984 (-1.6%)
     - 1.108 (+10.8%)
     - 1.199 (+19.9%)

The specification's slow_hot and fast_cold corners land at -1.4% and -1.6%. Of the points that the rule of case 3 adds, typical at 85 C stays within the 10% limit and the other three exceed it.

Coil resistance over temperature
--------------------------------

The coil resistance factor 1.32 x (1 + tc1 x (T - 27)) was computed with tc1 = 3.53e-3 per kelvin and compared with the typical and the low sheet. The sheet ratios come from the TopMetal2 sheet resistance of 7.5, 11 and 14.5 mohm/sq (minimum, target, maximum) in *SG13G2 Process Specification*, section "Resistances, Line Width Deltas, Temperature Coefficients". All factors are relative to the typical sheet at 27 C.

.. list-table:: Coil resistance relative to the typical sheet at 27 C
   :header-rows: 1

   * - Sheet
     - -40 C
     - 27 C
     - 85 C
   * - high (1.32)
     - 1.008
     - 1.320
     - 1.590
   * - typical (1.00)
     - 0.763
     - 1.000
     - 1.205
   * - low (0.68)
     - 0.521
     - 0.682
     - 0.821

Note that the same section of the process specification lists a TopMetal2 temperature coefficient of 3800 ppm/K, while 3.53e-3 per kelvin is the TC1 of the kit's parasitic metal resistor model (``Rparasitic``). With 3800 ppm/K the high-sheet factor is 0.984 at -40 C and 1.611 at 85 C. The coil model takes 3.53e-3 per kelvin, the kit models' value, so that the coils and the kit's parasitic resistors move alike.
   * - P1
     - Mirror units of W/L 4 (w 8 um, l 4 um, two fingers) at 10 uA have a VSDsat of 0.26 V at slow_hot, so no stage 2 of up to 120 fingers keeps the vcas it needs plus that VSDsat 50 mV under 1.2 V.
     - medium
     - The units are w 32 um, l 2 um (W/L 16), with a VSDsat of 0.177 V at slow_hot, and stage 2 is 100 fingers.
     - The sizing's vcas bound and its candidate table.
     - Closed (``make sizes``, 2026-12-24).
   * - P2
     - With stage 2 widened to 100 fingers the sizing asks for Ld of 1.63 nH and k of 0.0657, and coils side by side reach 0.041 at the least gap, so ``mandrel::transformer_for`` cannot draw the LNA's transformer.
     - high
     - None yet. The library's side-by-side sample keeps the first sizing's coils (Lg 5.14 nH, Ld 8.2 nH, k 0.0293). The LNA's design must choose the offset form, other coils or another stage 2.
     - The LNA schematic's S11 and noise benches, and the transformer drawn for the LNA.
     - Closed for the drawing. ``mandrel::transformer_for -form concentric`` bisects the width of the inner coil, and ``blocks/lna/coils.tcl`` takes the secondary of least resistance of 2 to 5 turns: Lg of two turns around Ld of four turns at 6.32 um, k = -0.082442 (``blocks/lna/coupling.spice``). Ld's resistance is 4.85 ohm at 5.4 GHz, 1.5 times Lg's. Closed on the schematic (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``). Open for the layout.
   * - P3
     - With L2 between M2 and M3 the gate of the widened M2 shows 478 fF at 5.4 GHz in the circuit against 284 fF with its drain held, and -2.77 mS of conductance at typical.
     - high
     - Cc and Ld are derived from the in-circuit admittance. The negative conductance is a stability risk that the LNA must check.
     - The sizing report's load line, and the stability bench of the LNA.
     - The sparam bench reads mu of at least 1.000004 from 10 MHz to 20 GHz at the three corners on the closed schematic (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``), and the closure study 1.19 at least from 1 to 20 GHz. With Ld tuned at 5.4 GHz this conductance, with Cgd, turned Re{Zin} negative above the band (Z2). Without the transformer's coupling mu falls to -0.99 at typical and -1.33 at fast_cold (``blocks/lna/study/coupling.txt``). mu holds at the seven schematic crossings (``doc/lna.md``). Open for the layout.
   * - P4
     - Magic writes its rppd type as poly with the salicide block and the rppd marker but no EXTBlock, and the kit's LVS deck, which signoff runs on the GDS, then found no resistor in the bias block.
     - high
     - ``mandrel::resistor`` returns an EXTBlock box Rppd.d beyond the poly as a mask hint, and ``mandrel::hints`` sets it on the cell, so that Magic writes the layer.
     - signoff's LVS of the bias block, which matches both resistors with their w and l.
     - Closed (``signoff run signoff/bias.toml``, SIGNOFF PASS, 2026-12-24).
   * - P5
     - The bias mirror's units are 32 um wide in two rows, so the middle of each row stood farther from a tie than the kit's latch-up rule LU.a allows with the ring alone.
     - medium
     - ``mandrel::centroid -ties 1`` draws a tap strip across the channel between rows, its Metal1 joined to the ring, its tap kept clear of the ring's tap so that the ring check still sees a closed frame.
     - The kit's DRC deck on the bias block, and the tie cases of ``tests/test_centroid.tcl``.
     - Closed (``signoff run signoff/bias.toml``, SIGNOFF PASS, 2026-12-24).
   * - X1
     - The VGS/R reference cancels the threshold's shift against rppd's sheet at the specification's corners, where ss goes with wcs and ff with bcs, and the two add at the crossings: +31.53% at ss with bcs, 85 C and 1.08 V, -25.93% at ff with wcs, +16.03% and -12.19% at tt with bcs and wcs, +13.00% and -14.41% at ss and ff with typical passives. The whole amplifier then draws 9.206 mA at ss with bcs, against its 8 mA row.
     - high
     - A study of how far the reference's voltage should follow the transistors, since rppd's sheet alone moves a V/R current by +11.1% at bcs and -9.1% at wcs. Four references were run: the block's VGS/R, a pnpMPA bandgap current, and two blends of the two. The blend with 0.75 of VGS/R is the only one besides VGS/R that holds every row of the block at the nine points and three supplies, because the stage-current row allows about 3.5% of output-current error at ff with bcs. It reads +22.45% at the worst crossing and 8.610 mA for the amplifier at ss with bcs.
     - ``blocks/bias/study/crossings.tcl`` at the ten crossings and, with ``-points corners``, at the specification's corners at -40, 27 and 85 C and three supplies, on each netlist of ``blocks/bias/study/blend.tcl`` (runs of 2026-12-24, ``doc/bias.md``, Tracking at the crossings).
     - Repaired in part. The blend of 0.75 is the block's circuit now, in the schematic and the layout (``mandrel::pnp`` draws the two pnpMPA), and the block is signed off on it (``signoff run signoff/bias.toml``, SIGNOFF PASS, 2026-12-24): output current -8.31% at worst over the nine points and three supplies, stage current -9.44%. The worst crossing on the extracted netlist falls from +31.99% to +22.76%, and the LNA's supply current at ss with bcs and 85 C from 9.14 to 8.55 mA. The crossings still miss and stay in ``signoff/pending`` under ``mandrel:crossings:bias`` and ``mandrel:crossings:lna`` with their figures, because no reference of the four holds every crossing within 10% or keeps the amplifier under 8 mA at ss with bcs. The core's operating point needs ngspice's ``noopiter``, and one of 40 mirror samples still takes the transient fallback (``doc/bias.md``, Figures). Open until a trim or a reference that does not rest on rppd is built.
   * - Z1
     - Eq. 22 resonates Lg with Cgs + Cgd, but the capacitive feedback makes the gates look like 0.9 to 1.3 pF at 2.4 GHz and 0.33 to 0.49 pF at 5.4 GHz. With Lg of 5.14 nH the first schematic read S11 -3.09 dB and NF 5.30 dB at 5.4 GHz, and with the pair picked at 3.6 GHz no ladder met S11 and NF minus NFmin at 2.4 GHz together (0.53 dB at best).
     - high
     - The pair is picked for Re{Zopt*} of 50 ohm at 2.4 GHz, and the ladder is fitted on a simulation of the input with Lg coupled to Ld (``doc/sizing.md``, Ladder fit on the simulated input).
     - The chain-form cases of ``tests/test_sizing.tcl``, and the sparam and noise benches at three corners.
     - Closed on the schematic: S11 -16.60 dB, NF 3.24 dB and NF minus NFmin 0.39 dB at worst (``signoff run signoff/lna.toml`` on the schematic of the closed sizing, 2026-12-24, ``doc/lna.md``). Open for the layout.
   * - Z2
     - With Ld tuned at 5.4 GHz or 5.8 GHz the inverter's load turns inductive just above the band, Cgd makes Re{Zin} negative there, and |S11| reaches 1.021 at 6.5 GHz at fast_cold (mu -0.90). The stability row is a stretch row, and its figure is printed, not gated.
     - high
     - Ld tunes out CL at 6.2 GHz. The closure study prints the least mu from 1 to 20 GHz at every point it runs.
     - ``blocks/lna/study/closure.tcl`` at the three corners and the seven crossings, and the stability row of the sparam bench.
     - Closed on the schematic: the least mu from 1 to 20 GHz is 1.29, 1.33 and 1.19 at the three corners, and at least 1.000 from 10 MHz at the seven crossings (``blocks/lna/study/closure.tcl``, 2026-12-24, ``doc/lna.md``). Open for the layout, whose extraction adds the coils' substrate network.
   * - Z3
     - With KLU, ngspice-45's ``.sp`` gives noise parameters far from its ``.noise``: NF 1.05 dB against 4.68 dB at slow_hot and 5.4 GHz on the first LNA schematic, Zopt near 50 ohm at every frequency.
     - medium
     - The decks that take ``.sp`` noise parameters (``sizing/design.sp``, ``blocks/lna/study/closure.sp``, ``tests/lib/sp_noise.tcl``) use the default solver. The sparam bench keeps KLU, since it takes no noise.
     - The closure study's figures against the signoff run of the same schematic, within 0.01 dB.
     - Closed.
   * - Z4
     - The sizing's deck reads NF 0.3 to 0.6 dB over the schematic at slow_hot and 5.4 GHz, and NF minus NFmin 0.19 dB under it at 2.4 GHz: with the fit's bound at 0.3 dB the schematic read 0.49 dB.
     - medium
     - The fit's bound on NF minus NFmin is 0.2 dB. What in the deck is noisier was not taken apart.
     - The ladder fit's rounds in ``sizing/report.txt`` against the closure study.
     - Open. The schematic reads 0.39 dB against the deck's 0.20 dB (``make sizes`` and ``signoff run signoff/lna.toml``, 2026-12-24).
   * - Z5
     - The input ladder is fitted on the pair's pre-layout capacitance; with the stage-1 pair as extracted the schematic misses S11 at slow_hot and NF minus NFmin at typical and slow_hot.
     - high
     - None yet.
     - Post-layout sparam and noise benches.
     - Open.
