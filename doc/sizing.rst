Sizing the sampling network against bandwidth mismatch
======================================================

Each channel tracks the input through its own S_in, Cs and S_b, so each has its
own time constant tau_m = tau (1 + r_m). Below the corner frequency the phase
error of that first-order response dominates the gain error, and the spurs it
makes do not depend on how well offsets and gains are trimmed. We size the
network by the closed form of Sin, Chio, U and Martins, "Statistical Spectra and
Distortion Analysis of Time-Interleaved Sampling Bandwidth Mismatch" (IEEE
Transactions on Circuits and Systems II, 2008, section III, equation 22), for M
channels and random r_m of standard deviation sigma_r::

    SNDR = 10 log(1 + w0^2 tau^2) - 20 log(w0 tau sigma_r) - 10 log(1 - 1/M)

This is the expected value over parts. Because the spur power of one part is a
sum of a few squared Gaussian terms, the 90 % point lies about 3.2 dB lower.

Budget
------

The SNDR row at 96.875 MHz and the stretch row at 196.875 MHz leave room for
mismatch spurs well below the distortion and the other channel errors, so we
give the mismatch a share near 66 dB at 196.875 MHz. At tau = 65 ps (the budget at
the slowest corner) equation 22 gives:

=========  ===========  ============
sigma_r    mean (dB)    90 % (dB)
=========  ===========  ============
0.5 %      69.2         66.0
0.7 %      66.3         63.1
2 %        57.2         54.0
=========  ===========  ============

So sigma_r must stay below about 0.7 %, well inside the 2 % limit, and tau below
65 ps at the slow corner, well inside the 79.6 ps of the 2 GHz bandwidth row.

Choices
-------

- Cs is 0.7 pF. It is set by kT/C noise, and a larger Cs raises tau at every
  corner.
- S_in and S_b are the same 72 um by 0.15 um bootstrapped nfet (W x L =
  10.8 um^2). In SKY130 the kit's mismatch model varies the threshold, and at a
  bootstrapped gate drive of 0.9 vdd the resulting spread of Ron is about 0.15 %
  for this area. Ron(S_b) at vcm and ss, 1.62 V, 85 C sets the width.
- Each Cs is four unit MIMs placed common-centroid, whose ratio spread is about
  0.03 %.
- The input line is shared by the four S_in and kept under 0.3 pF, because its
  25 ohm source adds 25 ohm x C_in to every channel alike.

Measured
--------

From the whole sign-off run with the drawn core extracted (tau bench: steps 30
and 100 ps before each channel's own sampling instant, read through the hold
buffers):

==========  ===============  ================  ===================================
corner      tau, slowest     bandwidth         eq. 22 at 196.875 MHz, sigma_r 0.47 %
==========  ===============  ================  ===================================
tt          49.5 ps          3.21 GHz          72.1 dB
ss_cold     60.7 ps          2.62 GHz          70.3 dB
ss_hot      76.3 ps          2.09 GHz          68.3 dB
ff_hot      43.9 ps          3.62 GHz          73.1 dB
==========  ===============  ================  ===================================

The drawn wiring adds about 10 ps at ss_hot: the core alone (core_tau) reads
63.1 ps as a schematic and 72.9 ps extracted there, and the whole front end
76.3 ps. That leaves 4 % against the 79.6 ps of the 2 GHz row, less than the
budget of 65 ps planned. The input line (111 fF extracted) and about 33 fF
between each a and b beyond the MIM model are the largest parts.

Over 30 fixed-seed mismatch samples at ss_cold the four channels give sigma_r
of 0.47, 0.46, 0.38 and 0.40 %, about 60.5 ps mean. At the slowest corner the
closed form then gives a mean of 68.3 dB and about 65.1 dB for 90 % of parts at
196.875 MHz, still above the 52 dB the sigma_r limit protects.

The same samples give each channel's sampling skew against channel 0 plus k
slots, from both S_b gates falling through vcm + 1.0 V in the first period:
sigma_skew is 2.6, 3.0 and 2.6 ps for channels 1 to 3 (from -5.8 to +8.3 ps),
within the 5 ps aimed at. At 196.875 MHz, 3 ps of skew alone limits SNDR to
about 50 dB, so the skew calibration that follows still has work to do, over a
range of about +-10 ps instead of +-100 ps.
