Mismatch beyond the sign-off samples
====================================

The sign-off run takes the weight offset with 50 mismatch samples at tt and
the project rows of THD and weight linearity with 10 samples at ss_cold.
``make mismatch`` runs more samples outside CI, with the Gilbert core
extracted from its layout and the other blocks as schematics, with the
fixed seeds of ``signoff sim``.

On the present circuit (the bootstrapped leakage element and the redrawn
core, commit 5ecc61b), ``make mismatch JOBS=2`` gave a weight offset of −1.77
to 1.66 % (mean ± 3σ of 200 samples at tt) against the specification's ±3 %.
Its linearity run at ss_cold was stopped after 22 of its 30 samples, to free
the machine for the sign-off run: those samples and the run without mismatch
gave 0.862 to 0.935 % of weight linearity (at most 1 %), so the worst sample
keeps 0.065 %. The THD run at ss_cold was not made on this circuit.

The table below is ``make mismatch JOBS=3`` on the earlier circuit, benches
and drawing of commit 43241a6, with the triode leakage chain.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner and samples
     - Result
     - Row
   * - ``offset``
     - tt, 200
     - weight offset −2.06 to 1.63 % over the samples, σ 0.64 %; mean ± 3σ
       −1.95 to 1.88 %
     - weight_offset, within ±3 % as mean ± 3σ: met
   * - ``linearity``
     - ss_cold, 30
     - deviation 0.852 to 0.907 %, σ 0.017 %
     - at most 1 % in every sample: met, 0.093 % left in the worst sample
   * - ``thd``
     - ss_cold, 30
     - high range −44.2 to −43.4 dBc (σ 0.21 dB); low range −42.8 to
       −42.1 dBc (σ 0.18 dB)
     - thd_high at most −34 dBc in every sample: met. The low range's stretch
       row (−46 dBc) is missed in every sample, as it is without mismatch

With 50 samples the sign-off run gives −2.03 to 2.12 % for the weight
offset, so 50 samples put the 3σ bound about 0.2 % wider than 200 do. The
weight linearity at ss_cold moves by at most 0.06 % under mismatch; its
margin to the specification comes from the quad's steering at the cold
corner (see the note on weight linearity), not from matching.

An earlier ``make mismatch JOBS=3`` on the circuit of commit 40c59a5, with
the bleed PMOS at 60/0.25 um before it grew to 66/0.25 um, gave the same
weight offset to the digits above, 0.851 to 0.906 % of weight linearity and
−44.3 to −43.4 dBc of THD in the high range.
