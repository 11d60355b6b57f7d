Plots
=====

``make plots`` runs the eye bench at tt, ss and ff and the model bench at tt, each through ``signoff sim`` with wire=1 in build/plots, and draws the PNGs below into doc/ with ``benches/plot_eye.py`` and ``benches/plot_model.py``. The PNGs are generated and committed. The model bench runs with REUMON_TRACE=1, which makes its 0 ppm run write the loop trace and the scan counts without changing any figure that the bench prints. The target stops with an error when a run or a drawing fails. The committed PNGs were drawn by ``make plots`` for commit 2fcbe4d, whose circuits, channel, eye deck, fit and plot scripts are those of the later commits, and a second run of the target drew the same bytes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - File
     - Caption
   * - doc/eye_tt.png, doc/eye_ss.png, doc/eye_ff.png
     - CTLE output eye after the channel at tt, ss and ff, from the eye bench at wire=1 on the schematic, 273 bits of PRBS-7 folded at the bench's measured delay. The dashed lines are the decision levels of ±23 mV. The title of each gives the height, the width and the width at ±23 mV that the bench measured.
   * - doc/model_bathtub.png
     - Estimated error rate against the sampling instant, from the model's noiseless waveform of the fit's burst at tt (139 bits of PRBS-7, wire=1), with 1 mV rms Gaussian noise and 0.3 ps rms Gaussian jitter taken through each bit's own slope. One curve takes the threshold at 0 and the other the worse of +23 mV and -23 mV. The dashed line is the lock point of the 0 ppm training run. The rates are estimates under that noise and jitter, and no bit errors were counted.
   * - doc/model_training.png
     - pi_code, the dLev code and the training flags against time after the reset release, from the 0 ppm run of the model bench at tt (wire=1, the model with the logic and the C training code, 2.66 Mbit simulated, 1 mV rms noise and 0.3 ps rms jitter, seed 1). The dLev code halves during the open-eye check, and trained is set once the check passes.
   * - doc/model_scan.png
     - The eye scan of the same 0 ppm run, as the fraction of the 256 monitor samples of each point that lie above the monitor threshold, over the 64 phase steps from pi_code and the 32 monitor levels. The black lines are the inner edges of the model's direct eye, centred on the scanned eye's centre in both unit intervals, and the red bar is the scanned height at its phase step. The title gives the direct eye's height and its distance from the scanned height.
