* mmd -- multi-modulus divider 8 ... 15 (8 ... 12 in use), the level above the leaf div23.
* Three 2/3 cells in a ripple chain: ratio = 8 + 4*p2 + 2*p1 + p0, so p[2:0] = ratio - 8.
*
*   ck2 --> X1 --c1--> X2 --c2--> X3 --> fb
*   modin of X3 is tied active (vdd); modout of X3 -> modin of X2 -> modin of X1; mo1 is unused.
*   90 devices (3 x 30).  The TSPC nodes that hold dynamically have no unique DC solution:
*   the operating point of a deck with mmd does not converge as it stands; use uic, or
*   .option rshunt=1e9 (0.7 nA a node at most), with which it converges.
*
* fb is the ckout of the LAST cell (its q, buffered).  Its rising edge comes through the plain
* toggle path ck2 -> c1 -> c2 -> fb (three clock-to-output delays), never through a swallow
* decision, so its timing carries no p-dependent logic.  fb stays high for 4 ck2 periods at
* every ratio (all swallows fall in its low part): >= 1.07 ns, wide enough for the PFD and an
* adc_bridge.
*
* p timing.  Each cell samples its p only at the rising ckin edge that ends its mo pulse, and
* in this chain the three such edges are one and the same ck2 edge: the ck2 edge that comes
* 8 ck2 periods after the ck2 edge that launched the last fb rise (2.13 ns at 7.5 GHz in,
* 3.2 ns at 5 GHz in).  The length of the fb period ending at the next fb rise is 8 + p
* sampled there.  So a p written within 1 ns after fb rises sets the length of the cycle that
* ENDS at the NEXT fb rising edge.  In the 4 ck2 periods after fb rises every mo is low and p
* reaches no sampled node; the mo pulses start 4 (cell 3), 6 (cell 2) and 7 (cell 1) ck2
* periods after fb's launching edge.  The divider bench (part 3) writes p from a counter
* clocked by fb with delays from 30 ps to 1 ns and skew between the bits, and bisects the
* latest write that still takes effect.
.subckt mmd ck2 fb p0 p1 p2 vdd vss
X1 ck2 c1 mo2 mo1 p0 vdd vss div23   $ first cell: ck2 up to 3.75 GHz in lock
X2 c1  c2 mo3 mo2 p1 vdd vss div23   $ second cell
X3 c2  fb vdd mo3 p2 vdd vss div23   $ last cell: modin tied active
.ends mmd
