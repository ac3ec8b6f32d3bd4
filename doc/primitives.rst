Primitives
==========

Four of the primitives hold a matched figure of the regulator, and each has a bench of its own in
signoff/primitives.toml that runs on the cell as Magic extracts it from build/gds. The rows are the specification's,
each judged in 40 fixed-seed mismatch samples at -40, 27 and 125 C.

.. list-table:: Rows of the primitives
   :header-rows: 1

   * - Row
     - Cell
     - Bench
     - Figure
     - Limit
   * - pair_offset
     - diff_pair_large
     - pair
     - input offset at equal drain currents, 4 uA tail, drains 1.1 V below the supply
     - -6 to 6 mV
   * - mirror_ratio
     - mirror_large
     - mirror
     - error of the 1:4 ratio at 1.6 uA in, equal drain voltages
     - -3 to 3 %
   * - cap_ratio
     - cap_array_large
     - caps
     - error of the A to B capacitance ratio at 1 MHz
     - -0.5 to 0.5 %
   * - string_ratio
     - res_string_large
     - string
     - error of each of the seven inner tap ratios
     - -1 to 1 %

signoff runs the samples of a row at the typical corner only (``signoff help spec``), so ``signoff run
signoff/primitives.toml`` judges these rows at tt. The runs at ss, ff and the crossings below are made outside CI.

Specification's corners
-----------------------

The figures below are from ``signoff sim signoff/primitives.toml pair mirror caps string`` with ``--corner tt``,
``--corner ss`` and ``--corner ff`` (one corner a run, because the caps deck has no supply) on commit 3e263b0. Each
range covers the three temperatures, 120 values for each row and 840 for string_ratio.

.. list-table:: Rows at the specification's corners, least to greatest
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - pair_offset
     - -6 to 6 mV
     - -2.831 to 2.901 mV
     - -2.832 to 2.904 mV
     - -2.831 to 2.897 mV
   * - mirror_ratio
     - -3 to 3 %
     - -1.538 to 1.703 %
     - -1.503 to 1.664 %
     - -1.576 to 1.744 %
   * - cap_ratio
     - -0.5 to 0.5 %
     - -0.0837 to 0.1019 %
     - -0.0840 to 0.1022 %
     - -0.0834 to 0.1015 %
   * - string_ratio
     - -1 to 1 %
     - -0.4957 to 0.3533 %
     - -0.4959 to 0.3535 %
     - -0.4953 to 0.3530 %

Crossings
---------

The specification's corners pair slow MOS with wcs passives and fast MOS with bcs passives. The crossings that they
leave out are run once, each at one temperature and at the lowest supply (2.7 V): sf and fs with typical passives
at -40 and 125 C, ss with bcs passives at -40 C, and ff with wcs passives at 125 C. Every bench of the four rows is
run, because each row has one bench on one cell. The figures are from ``studies/crossings/run.sh primitives`` on
commit a96e6f9, whose cells and benches are those of commit 3e263b0. The study takes about 2.5 minutes on two cores, extraction included.

.. list-table:: Rows at the crossings, least to greatest over 40 samples
   :header-rows: 1

   * - Crossing
     - pair_offset
     - mirror_ratio
     - cap_ratio
     - string_ratio
   * - Limit
     - -6 to 6 mV
     - -3 to 3 %
     - -0.5 to 0.5 %
     - -1 to 1 %
   * - sf, -40 C
     - -2.832 to 2.879 mV
     - -1.520 to 1.683 %
     - -0.0837 to 0.1019 %
     - -0.4957 to 0.3533 %
   * - sf, 125 C
     - -2.823 to 2.903 mV
     - -1.137 to 1.266 %
     - -0.0837 to 0.1019 %
     - -0.4957 to 0.3533 %
   * - fs, -40 C
     - -2.832 to 2.876 mV
     - -1.557 to 1.723 %
     - -0.0837 to 0.1019 %
     - -0.4957 to 0.3533 %
   * - fs, 125 C
     - -2.823 to 2.899 mV
     - -1.163 to 1.294 %
     - -0.0837 to 0.1019 %
     - -0.4957 to 0.3533 %
   * - ss, bcs, -40 C
     - -2.832 to 2.880 mV
     - -1.503 to 1.664 %
     - -0.0834 to 0.1015 %
     - -0.4953 to 0.3530 %
   * - ff, wcs, 125 C
     - -2.823 to 2.897 mV
     - -1.177 to 1.308 %
     - -0.0840 to 0.1022 %
     - -0.4959 to 0.3535 %

Every row is met at every crossing. The spread is mismatch almost entirely: the greatest pair offset lies between
2.876 and 2.904 mV at every crossing and every corner of the specification. The mirror's spread is wider cold than
hot (1.723 % at fs, -40 C against 1.308 % at ff, wcs, 125 C), and mirror_ratio keeps the least margin relative to its
limit of the four rows. cap_ratio follows the capacitor corner and string_ratio the resistor corner, and neither moves by
more than 0.00001 % between -40 and 125 C.
