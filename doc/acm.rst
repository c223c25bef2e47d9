ACM relations of the sizing library
===================================

nutbias sizes the reference with the ACM model that Section II of "A 2-nW 1.1-V Self-Biased Current
Reference in CMOS Technology" summarises, and with the self-cascode (SCM) relations that Sections III
and V build on it. The text copy of the paper that we work from lost its equations and most symbols
inside sentences, so the relations below are written from the model itself. Where the form of a lost
equation is our reading, we say which sentence of the paper it rests on. The equation numbers are the
paper's. ``nutbias.acm`` holds (1) to (4) and ``nutbias.scm`` holds (7) to (9), (11) and (13), all in
SI units.

The MOSFET
----------

ACM describes a device by two normalised charges, one at the source and one at the drain. The
drain current is split into a forward part, set by the gate and source, and a reverse part, set by
the gate and drain (the sentence that introduces (1)):

::

  (1)  ID = IF - IR = I_S (i_f - i_r)

i_f and i_r are the forward and reverse inversion levels. In forward saturation IR is negligible,
so ID = I_S i_f. The normalisation (specific) current scales with the aspect ratio,

::

  (2)  I_S = I_SH W/L

and the sheet specific current I_SH depends on the process and temperature only. Of (3) the text
keeps the list of its symbols (mobility, oxide capacitance per area, slope factor and thermal
voltage), which we read as the usual ACM form

::

  (3)  I_SH = mu C'ox n phit^2 / 2

We never compute I_SH from (3). It is extracted per segment geometry from the kit models (the 1 um
wide nfet segment has a sheet current 30 % below the 8 um one), and (3) serves only to explain why
the current of the reference rises with temperature, as Section VI of the paper does.

Relation (4) comes from two facts of the charge-sheet model. With q the inversion charge density
normalised to -n C'ox phit, the forward (reverse) current is I_S (q^2 + 2q) with q taken at the
source (drain), so a level i belongs to q = sqrt(1 + i) - 1. The unified charge control
model ties q to the channel voltage VC as (VP - VC)/phit = q - 1 + ln q. Substituting the first into
the second gives

::

  (4)  (VP - VS)/phit = F(i_f),  (VP - VD)/phit = F(i_r),
       F(i) = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1),  VP = (VG - VT0)/n

F rises monotonically from minus infinity. F(3) = 0, so a source at the pinch-off voltage gives
i_f = 3, and F(8) = 1 + ln 2. For small levels sqrt(1 + i) - 1 tends to i/2, so F(i) tends to
ln(i/2) - 1 and the current is exponential in VP - VS. For large levels F(i) tends to sqrt(i), the
square law. Note that the source and drain voltages enter with phit, and the gate voltage with
n phit through VP. The text keeps the names of VP and VT0 after (4), and VP = (VG - VT0)/n is the
linear approximation that ACM uses with it.

``acm.level_voltage`` is F. It computes sqrt(1 + i) - 1 as i/(sqrt(1 + i) + 1) so that deep weak
inversion keeps its digits. ``acm.inversion_level`` inverts it with scipy's brentq on the logarithm
of the level, over ``LEVEL_RANGE`` (1e-250 to 1e5, so that the reverse level of a drain saturated by several volts is inside), and fails outside that range.

The self-cascode MOSFET
-----------------------

In the symmetric cell MN1 and MN2 form SCM1, and MN7 and MN8 form SCM2. The triode device (MN1) has
its source at vss and its drain at X. The saturated device (MN2) is diode-connected, with its source
at X. Both share the gate and the body and are built from the same segment, so they have one
pinch-off voltage. From (1), the saturated device carries

::

  (5)  ID2 = I_S2 i_f2

and the triode device

::

  (6)  ID1 = I_S1 (i_f1 - i_r1)

The drain of MN1 and the source of MN2 are the same node under the same VP, so (4) gives
i_r1 = i_f2. This is the sentence of Section III that leads to (7). The symbols of the currents in
the paper's (7) are lost, and we write it for any ratio r = ID1/ID2. Our cells have r = 2, because the
level-shift device MN3 puts a second I into X. Dividing (6) by (5),

::

  (7)  i_f1/i_f2 = alpha = 1 + r S2/S1

If the two devices had different sheet currents, S2/S1 would become I_S2/I_S1. ``scm.alpha`` takes
either, since only the ratio enters. Applying (4) at the source of MN1 (ground) and at the source of
MN2 (X), as the text before (8) and (9) describes, gives

::

  (8)  VP/phit = F(i_f1)
  (9)  (VP - VX)/phit = F(i_f2)

and so VX/phit = F(i_f1) - F(i_f2) = F(i_f1) - F(i_f1/alpha). These are the three equations in
i_f1, i_f2 and VX that the paper names. Once a mirror sets ID2 and a PTAT source sets VX, the levels
follow. ``scm.solve_current`` starts from ID2 and ``scm.solve_voltage`` from VX/phit.

The PTAT voltages
-----------------

In the paper's self-biased structure MN3 and MN4 are saturated in weak inversion with a common gate,
and their sources are X and Y. In weak inversion (4) reads i = 2 exp((VP - VS)/phit + 1), with one VP
for both. Dividing the two levels,

::

  VX - VY = phit ln(i_4/i_3) = phit ln(K ID4/ID3),  K = S3/S4

The text after the lost (10) defines two symbols, which we read as K and the mirror ratio
ID4/ID3. With unity mirrors ID3 = ID4, so the simple topology, with Y grounded, gives

::

  (10) VX = phit ln K

The factor is phit, not n phit, because the two gates are joined and only the sources differ. In the
symmetric cell K = 1, so X follows Y, and SCM2 sets Y. In deep weak inversion F(i) - ln i is a
constant, so (8) and (9) applied to MN7 and MN8 give the text's (11):

::

  (11) VY = phit ln(i_f7/i_f8) = phit ln(1 + r S8/S7)

This holds at any current, as long as both devices stay in weak inversion.
``scm.weak_inversion_voltage`` gives ln alpha. MN7 in our cell sits near i_f7 = 1, where (11) is
already a few millivolts off, so the tool solves SCM2 with the full (7) to (9).

Sensitivity to VX
-----------------

The current follows the SCM through (8) and (9), and a shift of VX (an offset of MN3 against MN4,
or a drain effect) moves it. At fixed sizes alpha is fixed and I = I_S2 i_f1/alpha, so
d ln I = d ln i_f1. F has the derivative

::

  dF/di = 1 / (2 (sqrt(1 + i) - 1)),  so  i dF/di = (sqrt(1 + i) + 1)/2

and differentiating VX/phit = F(i_f1) - F(i_f1/alpha) with respect to ln i_f1 gives

::

  (13) (1/I) dI/dVX = 1 / (phit [i_f1/(2 (sqrt(1 + i_f1) - 1))
                                 - (i_f1/alpha)/(2 (sqrt(1 + i_f1/alpha) - 1))])
                    = 2 / (phit (sqrt(1 + i_f1) - sqrt(1 + i_f1/alpha)))

The text after (13) says that it was derived for a shift of VX under a condition on the currents
whose symbols are lost, that Fig. 4 plots it for three values of alpha, and that the supply
regulation is inversely proportional to the factor in square brackets. Our form has that bracket,
and the current ratio enters only through alpha, so it serves r = 2 as it stands.

In weak inversion both terms of the bracket tend to 1, so the bracket tends to (i_f1 - i_f2)/4 and the
sensitivity grows without bound. VX is then phit ln alpha at any current, relation (11), so the SCM no
longer sets the current, and a PTAT VX gives no control of it. In strong inversion the bracket tends to
sqrt(i_f1) (1 - 1/sqrt(alpha))/2, so the sensitivity falls as 1/sqrt(i_f1), and a larger alpha lowers
it only through the factor 1 - 1/sqrt(alpha). Every value scales as 1/phit, so it is 1.29 times larger
at -40 C than at 27 C. ``scm.sensitivity`` returns it in 1/V. The values that bound our choice of i_f1
and alpha, and that of the first sizing, at phit = 25.85 mV:

======= ====== ===================
alpha   i_f1   Sensitivity (%/mV)
======= ====== ===================
3       5      9.5
3       30     3.4
10      30     2.2
4       17.55  3.9
======= ====== ===================

The first three come from the session below and the last from the worked example. Both run as a
doctest (``.venv/bin/python -m doctest -v doc/acm.rst``, also run by tests/test_scm.py):

>>> from nutbias import scm
>>> for alpha, level in ((3, 5), (3, 30), (10, 30)):
...     print(f"alpha {alpha}, i_f1 {level}: {scm.sensitivity(level, alpha, 0.02585) / 10:.1f} %/mV")
alpha 3, i_f1 5: 9.5 %/mV
alpha 3, i_f1 30: 3.4 %/mV
alpha 10, i_f1 30: 2.2 %/mV

Design steps
------------

Section V sizes the simple topology in three steps, and its text names the relation that each step
uses. We first choose i_f1 in moderate inversion (3 to 8 in the paper, 3 to 30 in our cells) and K.
VX from (10) must equal VX from (8) and (9), and phit drops out:

::

  (14.a) ln K = F(i_f1) - F(i_f2)

which is solved for i_f2, for example as ``acm.inversion_level(acm.level_voltage(i_f1) - log(K))``.
Then alpha = i_f1/i_f2, and (7) gives the ratio of the SCM (the text says that (14.b) is (7) for a
current condition whose symbols are lost),

::

  (14.b) S2/S1 = (alpha - 1)/r

and (5) with (2) gives the saturated device for the target current,

::

  (14.c) S2 = I / (I_SH i_f2)

The symmetric topology uses the same steps with K = 1 and VX = VY from SCM2, which the paper takes
from (11) and we solve with the full relations. The mirrors are sized from (2) at a level of 1 or
less. ``nutbias.topology`` holds these steps for both cells.

Minimum supply
--------------

Section V sets the minimum supply by the two leftmost branches of its Fig. 3 (12.a). The PMOS
mirror devices run in weak inversion at a level near 1 or below, so their saturation voltage is about
100 mV and their source-gate voltage is near the pfet threshold or less. VX is kept below 100 mV and
MN1 is in moderate inversion with i_f1 of 3 to 8, so its gate sits less than 100 mV above the nfet
threshold. The first-order form (12.b) therefore adds about 200 mV to a threshold voltage. The
equation itself is lost, and which threshold, or which sum of the branch voltages, it names is not
legible from the text.

In our cell the two branches are MP1 (diode-connected) over MN3 into X, which needs the source-gate
voltage of MP1, the saturation voltage of MN3 and VX, and MP3 over the diode-connected MN2, which
needs the saturation voltage of MP3 and the gate voltage of SCM1. The Y side repeats them with MP2
over MN4 and MP4 over MN8. Note that at our higher levels MN1's gate sits n phit F(i_f1) above VT0,
185 mV at i_f1 = 17.55 and n = 2.044 by hand, rather than under 100 mV, so there the flat 200 mV
reads low. The estimate is ``vdd_min`` in ``nutbias.topology``.

Worked example
--------------

The first sizing (First sizing of the symmetric reference, Hand calculation) chose alpha = 4 for
SCM1, with MN1 as twelve 1 um by 20 um segments and MN2 as eight, I = 5 nA, and I_SH = 182.3 nA for
the segment at tt and 27 C (data/acm_tt.csv). The session below runs as the doctest above, at
phit = 25.85 mV:

>>> from nutbias import acm, scm
>>> phit, sheet = 0.02585, 182.32e-9
>>> specific_1 = acm.specific_current(sheet, 1.0, 12 * 20.0)
>>> specific_2 = acm.specific_current(sheet, 1.0, 8 * 20.0)
>>> alpha = scm.alpha(1 / 240, 1 / 160, 2)
>>> pair = scm.solve_current(5e-9, specific_2, alpha)
>>> print(f"I_S1 {specific_1 * 1e9:.4f} nA, I_S2 {specific_2 * 1e9:.4f} nA, alpha {alpha:g}")
I_S1 0.7597 nA, I_S2 1.1395 nA, alpha 4
>>> print(f"i_f2 {pair.forward_2:.3f}, i_f1 {pair.forward_1:.2f}, i_r1 {pair.reverse_1:.3f}")
i_f2 4.388, i_f1 17.55, i_r1 4.388
>>> print(f"ID1 {acm.drain_current(specific_1, pair.forward_1, pair.reverse_1) * 1e9:.2f} nA")
ID1 10.00 nA
>>> print(f"VX {phit * pair.voltage * 1e3:.1f} mV")
VX 75.1 mV
>>> print(f"sensitivity {scm.sensitivity(pair.forward_1, alpha, phit) / 10:.1f} %/mV")
sensitivity 3.9 %/mV

MN1 carries 2I, as (7) requires. The hand calculation rounded i_f1 to 17.6 (4 times 4.39), which
moves neither VX nor (13) at the printed precision. ``acm.thermal_voltage(27.0)`` gives 25.865 mV
rather than 25.85 mV, and VX is 75.1 mV with either value.
