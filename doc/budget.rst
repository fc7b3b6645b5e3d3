==========================
Reference budget
==========================

The reference budget of the low-power accelerometer interface sets the noise
that a reference or trim DAC beside it may add. It follows "A Micropower
ΔΣ-Based Interface ASIC for a Capacitive 3-Axis Micro-Accelerometer"
(section II). The front-end sees an effective input range of 80 mV, which at
12 bits gives a half LSB of 9.77 uV. Spread over the signal bandwidth of a
mode, that half LSB sets the allowed white noise density. Half of the noise
power is given to the reference, and its rms noise is taken over the
Nyquist bandwidth of the mode. The jitter limit of the master clock follows
from SNR = -20 log(2 pi f dt) with an SNR of 20 log(2^16) at the top signal
frequency of the mode.

``ocodacsizer budget`` computes every figure from these inputs and prints
them. The 156 uV noise row of the rdac8 specification is the 25 Hz figure,
and the tcltest budget-noise-row holds the two equal to the microvolt.

1 Inputs
--------

The inputs below are the interface's and are the defaults of the command.
Each can be given on the command line.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Input
     - Option
     - Value
     - Unit
   * - effective input range
     - -range
     - 0.080
     - V
   * - resolution
     - -bits
     - 12
     - bits
   * - signal bandwidths of the two modes
     - -bandwidths
     - 1 and 25
     - Hz
   * - Nyquist bandwidths of the two modes
     - -nyquist
     - 1024 and 12800
     - Hz
   * - share of the noise power for the reference
     - -share
     - 0.5
     -
   * - jitter resolution
     - -jitterbits
     - 16
     - bits

2 Figures
---------

The figures below were printed by ``tclsh bin/ocodacsizer budget`` at the
commit that added this page. The half LSB is 9.766 uV in both modes.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Mode (Hz)
     - Nyquist (Hz)
     - Density (uV/rtHz)
     - Rms noise (uV)
     - Jitter
   * - 1
     - 1024
     - 9.7656
     - 220.97
     - 2.43 us
   * - 25
     - 12800
     - 1.9531
     - 156.25
     - 97.14 ns

The paper prints 1.954 uV/rtHz for the 25 Hz mode, which is its rounded
9.77 uV/rtHz divided by 5. Every figure is held by the tcltests of
tests/budget.test against the value printed in the paper and against a
second calculation written another way.
