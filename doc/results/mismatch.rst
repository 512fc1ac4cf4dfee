===========================================
Front-end mismatch after the one-point trim
===========================================

The front end was simulated on 20 fixed-seed mismatch samples at the typical
corner. Each sample was trimmed at 25 °C on its own DC current ratio and read
at −40, 25 and 125 °C. After the trim the error lies within −0.33 to +0.18 °C
at −40 °C and within −0.51 to +0.66 °C at 125 °C (mean ± 3σ). No sample
failed. These figures are from the
6-bit trim of commit 0baa68f. Section 4 gives the run of the 7-bit trim with
Q3 as four units.

1. Method
=========

1.1 Conditions
--------------

The conditions of every run are given below.

=========  ================================================================
Corner     tt, VDDA 3.3 V, VDDD 1.2 V
Netlists   the extraction of the drawn dvbe_core, schematics of the other leaves
Mismatch   the kit's mismatch sections of MOS, resistors, HBT and MIM
Samples    20, sample N with seed N (the seeds of amp_offset)
Trim       at 25 °C, over the 64 codes
Readings   −40, 25 and 125 °C at the trimmed code
Scale      T = A·μ + B, with A and B from the decimator's package
=========  ================================================================

signoff draws each sample, and a sample keeps its draw in every DC run. A
repeat of sample 1's 25 °C run at code 16 from its header and netlist gave
the same currents to all printed digits.

1.2 Ratio
---------

Each DC run is the one of the curvature bench, over the eight static ϕH, ϕL
and DEM states, with I_PTAT and I_CTAT measured at the steering. In the
static states chop_amp's offset is not chopped, and I_PTAT differs between
the two ϕH halves of one DEM state by up to ±55% (sample 18, median ±27%). A
conversion integrates both halves in every clock, so the offset cancels in
the current. The ratio used here therefore averages the currents of each ϕH
pair first, and then takes the mean of the four ratios over the DEM and ϕL
states.

The curvature bench's ratio, the mean over all eight static states, keeps
the square of that offset. It is listed for comparison as the static ratio,
read at the same code. Without mismatch the two ratios are equal, and the
bench gives the curvature bench's figures at trim code 32 (−0.0292, +0.0198
and −0.0095 °C at −40, 25 and 125 °C).

1.3 Trim search
---------------

A line through the readings at codes 16 and 48 gives the crossing of 25 °C,
and the two codes around it are read. If they do not straddle 25 °C, the
search steps on by one code. For a monotonic reading this is the code that
the bisection of the curvature bench picks, found in 3 or 4 DC runs in place
of 8. A bisection on the same reading gave the same code for samples 3 (code
61) and 15 (code 16).

2. Results
==========

2.1 Samples
-----------

The table below gives the trim code and the errors after trim of each
sample in °C, and the static ratio's error at 25 °C at the same code.

======  =========  =========  =========  =========  ==============
Sample  Trim code     −40 °C      25 °C     125 °C   Static, 25 °C
======  =========  =========  =========  =========  ==============
     1         45    −0.0362    +0.0163    −0.0266         −0.2947
     2         29    −0.0612    +0.0307    +0.1100         −2.4124
     3         61    +0.0880    +0.0206    −0.2994         −7.0602
     4         37    −0.2041    +0.0017    +0.3900         −0.8215
     5         52    +0.0282    +0.0428    −0.0762        −15.5274
     6         29    −0.1986    −0.0321    +0.2562         −0.1622
     7         39    +0.0264    +0.0427    −0.0742         −4.3542
     8         35    −0.0264    −0.0226    −0.1572         −6.9309
     9         22    −0.0923    +0.0402    +0.2177         −1.0779
    10         30    −0.1230    −0.0042    +0.1670         −8.3703
    11         42    −0.0813    +0.0330    +0.1542         −0.0686
    12         43    −0.1828    −0.0384    +0.1864         −0.3835
    13         43    −0.0636    −0.0073    −0.0221         −0.3385
    14         32    −0.0428    −0.0230    −0.1116         −5.5514
    15         16    −0.2202    −0.0062    +0.3853         −1.6133
    16         43    −0.1307    +0.0373    +0.3093         −4.3111
    17         21    −0.0009    −0.0096    −0.1792         −4.2296
    18         39    −0.0367    +0.0401    +0.0906        −12.4553
    19         21    −0.1495    −0.0161    +0.1893         −2.2705
    20         35    −0.0461    −0.0090    −0.0494        −12.2357
======  =========  =========  =========  =========  ==============

2.2 Spread
----------

The spread of the errors over the 20 samples is given below in °C, with σ
over n − 1 as signoff takes it.

=============  =========  =========  =========
Statistic         −40 °C      25 °C     125 °C
=============  =========  =========  =========
Mean             −0.0777    +0.0068    +0.0730
σ                 0.0847     0.0273     0.1945
Mean − 3σ        −0.3318    −0.0750    −0.5106
Mean + 3σ        +0.1764    +0.0887    +0.6566
=============  =========  =========  =========

The largest single error is +0.3900 °C (sample 4, 125 °C), and the largest
3σ bound is +0.66 °C at 125 °C. That bound is over the stretch goal of
±0.5 °C at 3σ that the specification sets on the model, and over the
±0.52 °C that the error budget gives residual curvature, half a trim step,
the non-PTAT spread of VBE and α mismatch together (Sauts architecture,
section 7).

The trim codes run from 16 to 61, with a mean of 35.7 and a σ of 11.2
codes, about 1.1 °C at 25 °C. Without mismatch the code is 32.

2.3 Sources
-----------

I_PTAT, averaged over each ϕH pair, lies 0.040% below the run without
mismatch on average, with a σ of 0.033%. Its deviation is the same at all
three temperatures within 0.014%, and it correlates only weakly with the
error at 125 °C (r = −0.32). Most of the spread after trim therefore comes
from the I_CTAT side, that is from VBE, vbe_amp and R2.

2.4 Trim range
--------------

The mean code plus 3σ is 69, past the last code. A normal spread of this σ
puts about 0.6% of parts past code 63 at the typical corner, and the process
corners move the code by about −14 and +9 on top of that. In the earlier run
of section 3, sample 3 needed a code above 63 and still read +0.0725 °C at
25 °C at code 63. The 6-bit range does not cover 3σ of mismatch together with
the process corners.

2.5 Static ratio
----------------

At the trimmed codes the static ratio reads −15.53 to −0.07 °C at 25 °C
(mean −4.52 °C, σ 4.63 °C), far beyond the ±3 °C of the trim. A first trial
on the schematic core that trimmed on the static ratio ran samples 1 and 2
to code 0, where they still read 14.29 and 0.66 °C low. This is an error of
the DC ratio and not of the sensor. The curvature bench, the system bench's
DC-ratio reference for the bitstream and any model that takes its currents
from the static states need the ϕH pairs averaged in current before they can
be run with mismatch.

3. Run
======

The figures above come from one run of ``make mismatch`` on commit 0baa68f
with the mismatch bench added. The target makes the extracted core
(``make layout``), runs ``signoff sim benches/mismatch.toml mismatch
--corner tt -j 2 --out build/mismatch`` and then ``python3 -m
sauts.mismatch summary build/mismatch/spec/mismatch``, which writes the
tables of section 2 to ``build/mismatch/summary.txt``. benches/mismatch.toml
adds the bench and three stretch rows with ``samples = 20`` and ``statistic
= "3sigma"`` to the sign-off configuration. It is kept out of signoff/ so
that the sign-off does not run it. The cost of the run is given below.

==============  ===============================================================
DC runs         119, of which each sample took 3 or 4 at 25 °C and 2 at the ends
Time            64.5 min on two ngspice threads
CPU time        120 min, about 60 s a DC run
Failed samples  0 of 20
==============  ===============================================================

The machine was shared, with a load of 10 to 11 on 8 cores. The curvature
bench itself would need 15 DC runs a sample, 300 in all.

An earlier run of the same bench on commit 5ebe707, with the schematic of
dvbe_core, is compared below as mean ± 3σ and largest error in °C. The
extracted netlist orders its devices differently, so the same seeds draw
other samples there.

=======  ==========  ===============  ===============  =======  =========  ========
Commit   dvbe_core   At −40 °C        At 125 °C        Largest  Codes      Time
=======  ==========  ===============  ===============  =======  =========  ========
b83b4bb  extracted   −0.32 to +0.18   −0.52 to +0.56   0.38     22 to 58   146 min
0baa68f  extracted   −0.33 to +0.18   −0.51 to +0.66   0.39     16 to 61   64.5 min
5ebe707  schematic   −0.33 to +0.15   −0.48 to +0.61   0.38     13 to 63   67.5 min
=======  ==========  ===============  ===============  =======  =========  ========

The row of b83b4bb comes from the same bench run with ``-j 1`` on a copy of
the working tree whose front end is that of commit b83b4bb: the coarse trim
strips, and chop_amp's and vbe_amp's stage 1 with the longer sinks and wider
pairs. Its loop capacitors had the earlier 50 µm unit, which no static state
of the DC ratio depends on. It took 146 minutes on one ngspice thread with a
load of 9 to 11 on 8 cores. The codes run from 22 to 58 (mean 37.8, σ 11.2
codes), so every sample trims inside the 6-bit range at tt, but the mean
plus 3σ is still code 71. The static ratio at the trimmed code now reads
−7.04 to +0.02 °C at 25 °C (σ 1.50 °C) against −15.53 to −0.07 °C, which
shows the smaller raw offset of chop_amp. The spread of the codes is the
same, so chop_amp's offset is not what sets it.

4. Seven-bit trim
=================

The run below is ``make mismatch`` on commit 9497d2e (Q3 as four units, the
seventh trim bit with the nominal code 64, R2 of 45 units), whose front end
is that of d0a3752 and 6993d8a. The line search reads codes 32 and 96
first. It ran on two ngspice threads beside the clean-clone CI run of
d0a3752 at a lower priority, and samples 11 to 14 reached the bench's
20-minute limit before their last DC run, so they are listed as failed. The
summary below is printed by ``python3 -m sauts.mismatch summary`` and copied
here unchanged.

::

                   chopped   chopped   chopped    static    static    static
    Sample  Code     -40 C      25 C     125 C     -40 C      25 C     125 C
         1    61   +0.2174   +0.0303   -0.1717   -1.5384   -2.4510   -3.5958
         2    53   +0.1497   +0.0059   -0.0737   -0.2998   -0.4462   -0.5184
         3    68   +0.0713   +0.0403   +0.2261   -0.0971   -0.1143   +0.1003
         4    76   +0.0156   +0.0148   +0.2811   -0.6013   -0.5189   -0.1020
         5    46   +0.0270   +0.0570   +0.3988   -1.6653   -1.5557   -0.9764
         6    43   -0.0084   +0.0043   +0.3259   -0.1663   -0.1537   +0.1838
         7    92   +0.1558   -0.0093   -0.1732   -0.2649   -0.4304   -0.5845
         8    65   -0.0046   +0.0335   +0.3797   -0.6376   -0.5370   -0.0791
         9    66   +0.0193   -0.0176   +0.1766   -1.2227   -1.6613   -1.9971
        10    80   +0.0715   -0.0013   +0.0763   -9.3816  -13.6304  -19.3701
        11  failed: trim_code is printed 0 times
        12  failed: trim_code is printed 0 times
        13  failed: trim_code is printed 0 times
        14  failed: trim_code is printed 0 times
        15    67   -0.0043   +0.0351   +0.4163   -0.0956   -0.0916   +0.2428
        16    75   -0.0275   +0.0010   +0.3500   -1.5543   -1.8386   -1.8307
        17    60   +0.0183   +0.0420   +0.3662   -1.0360   -1.4561   -1.7084
        18    65   -0.0641   -0.0289   +0.3220   -5.1894   -7.2326   -9.6833
        19    66   +0.0236   -0.0448   +0.0727   -1.0685   -1.5716   -2.0352
        20    60   +0.0324   -0.0070   +0.1662   -0.1671   -0.1867   +0.0088

            mean   +0.0433   +0.0097   +0.1962   -1.5616   -2.1173   -2.6216
           sigma    0.0741    0.0282    0.1987    2.4248    3.5266    5.0860
       mean - 3s   -0.1790   -0.0750   -0.3998   -8.8360  -12.6971  -17.8797
       mean + 3s   +0.2656   +0.0944   +0.7922   +5.7127   +8.4626  +12.6366

    samples = 20
    failed = 4
    error_peak_c = 0.4163
    error_3sigma_peak_c = 0.7922

The 16 samples that ran trim at codes 43 to 92 (mean 65.2, σ 12.2 codes),
all inside the 128 codes of the 7-bit range, so every sample that ran trims
at tt with at least 35 codes to spare. The σ is no smaller than the 11.2
codes of the 6-bit runs in this draw of samples, which differs from the
earlier ones because the netlist's devices changed. After the trim the
error lies within −0.18 to +0.27 °C at −40 °C and −0.40 to +0.79 °C at
125 °C (mean ± 3σ), with the largest single error +0.42 °C (sample 15,
125 °C). The 3σ bound at 125 °C is over the stretch goal of ±0.5 °C at 3σ.

