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

From the whole sign-off run on the schematic (tau bench, steps 30 and 100 ps
before each sampling instant, read through the hold buffers):

==========  ===============  ================  ===================================
corner      tau, slowest     bandwidth         eq. 22 at 196.875 MHz, sigma_r 0.51 %
==========  ===============  ================  ===================================
tt          39.6 ps          4.02 GHz          73.4 dB
ss_cold     49.9 ps          3.19 GHz          71.4 dB
ss_hot      59.7 ps          2.67 GHz          69.8 dB
ff_hot      33.9 ps          4.69 GHz          74.7 dB
==========  ===============  ================  ===================================

Over 30 fixed-seed mismatch samples at ss_cold, channel 0's tau is 49.7 ps with
sigma_r = 0.51 %. That is above the 0.15 % expected from the switches alone,
and part of it may be the bench's own numerical scatter. On the nominal devices
the four channels differ by up to 1.1 % at ss_cold, and channel 0 reads slowest
at every corner, which is not explained yet. At the slowest corner the closed form
then gives a mean of 69.8 dB and about 66.6 dB for 90 % of parts at
196.875 MHz. The extracted core, with its real wiring, has not been run yet.
