Row template
============

Every cell of flipcapture sits on one row template. A cell is a whole number of 0.48 um sites wide and 5.04 um high, with VSS at the bottom, VDD at the top and the reference VREF on a Metal1 rail at mid-height. The rail runs through every cell, fillers and taps included, so a filled row carries its reference from end to end, and because it sits at mid-height it is never shared with the next row. Two rows can therefore carry two different references.

The numbers live in three places that must change together: ``layout/template.rb`` (which the macros use), ``lef/flipcapture_site.lef`` and this page.

Template as drawn
-----------------

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - flipcapture_site, CLASS CORE, 0.48 x 5.04 um, SYMMETRY Y
   * - Cell symmetry
     - X Y
   * - Height
     - 5.04 um, 12 Metal1 tracks of 0.42 um
   * - Metal1 tracks
     - horizontal, y = 0.42 k from the cell origin
   * - Metal2 tracks
     - vertical, x = 0.48 j from the cell origin
   * - VSS rail
     - Metal1, y from -0.22 to 0.22, full width
   * - VDD rail
     - Metal1, y from 4.82 to 5.26, full width
   * - VREF rail
     - Metal1, y from 2.40 to 2.64 (track 6), full width
   * - Pin tracks
     - Metal1 tracks 2 to 5 and 7 to 10 (tracks 1 and 11 are 0.12 um from the rails and cannot be used)
   * - NWell
     - y from 2.52 to 5.48, and 0.24 um past the left and right edges, so that a one-site cell meets NW.a
   * - pSD
     - y from 2.52 to 4.74, full width, except in tap_1, where it stops at 3.25 below the ntap
   * - NMOS band
     - Activ from y = 0.60 to 2.21
   * - PMOS band
     - Activ from y = 2.83 to 4.44
   * - Side keep-out
     - Activ 0.105 um, GatPoly and Metal1 (rails aside) 0.09 um, Metal2 0.105 um from the left and right edges
   * - tap_1
     - 6 sites (2.88 um), ntap1 0.52 x 0.52 um with its nBuLay 0.75 um inside the cell top, ptap1 1.2 x 0.3 um at y = 0.19, its Metal1 merged with the VSS rail
   * - Tap columns
     - tap_1 at both ends of every row and every 60 sites (28.80 um) between, aligned in all rows

The rail separates the NMOS band from the PMOS band on Metal1, so a drain connection between the bands crosses it on GatPoly or on a short Metal2 bridge. Tracks 5 and 7 next to the rail take a Via1 only with its Metal1 endcaps horizontal.

tap_1
-----

tap_1 ties the substrate and the well for the tapless cells beside it. A ptap1 sits on the VSS rail and an ntap1 below the VDD rail, strapped to it by a 0.16 um Metal1 bar. Both ties lie wholly inside the cell, because a tie that straddles the row boundary meets the next row's tie at another x and merges their contacts into bars (CntB.a1, CntB.b, CntB.b2). The ntap1 PCell draws nBuLay 0.24 um around the tie, and keeping it 0.75 um inside the cell top holds two taps' nBuLay apart in flipped rows (NBL.b). tap_1 has no Metal2, so the power grid's vertical stripes can run over it.

Changes made for DRC and abutment
---------------------------------

.. list-table::
   :header-rows: 1

   * - Item
     - Planned
     - Drawn
     - Reason
   * - pSD under the ptap1 of tap_1
     - the PCell's own pSD, with the ptap1's Activ at y = 0.11
     - the ptap1's Activ at y = 0.19, so its pSD (0.03 um past the Activ) ends 0.16 um above the cell edge
     - two taps in neighbouring flipped rows meet at whatever offset the rows give them. With the pSD carried down to the edge, as first drawn, an offset of two sites left a 0.30 um neck (pSD.a), and with it 0.08 um above the edge they stood 0.16 um apart (pSD.b). At 0.16 um above the edge any two ties are at least 0.32 um apart

Every other number is as planned. The pSD.a neck was found by signoff's abutment check once the logic cells joined the library, because its sample of neighbouring rows then put two taps two sites apart.
