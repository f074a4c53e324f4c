# encoding: UTF-8
# rx_dmc_sl_1: double-mirror-compensated receiver with sleep, 43 sites wide (doc/receivers.rst, Layout).
#
# NMOS band, left to right: sleep inverter N, QSL, QCS, the interleaved input pair, output inverter N.
# PMOS band: sleep inverter P, QPK, the mirror Q1L Q2L, output inverter P.
# Metal1 lines between the NMOS Activ and the VREF rail carry SLEEP_B, CS and N1; TAIL runs on Metal1
# below the NMOS Activ, and N2 above the rail. Q1's fingers reach the VREF rail on GatPoly, N1 and
# SLEEP_B cross the rail on GatPoly to the mirror and QPK, N2 reaches the output inverter's gate on
# GatPoly, and short vertical Metal2 bridges join N2, N1, SLEEP_B and Y across a Metal1 line or the rail.
load File.join(File.dirname(__FILE__), "..", "..", "layout", "template.rb")

# Sizes of cells/rx_dmc_sl_1/rx_dmc_sl_1.spice, nm: finger width, length, fingers of one PCell
PAIR = [1000, 450, 2]     # one drain-sharing finger pair; Q1 and Q2 have four each
PAIR_PCELLS = 8
LOAD = [750, 500, 4]      # Q1L, Q2L
QCS = [1000, 260, 3]
QSL = [1000, 130, 2]
QPK = [300, 130, 1]
SLEEP_N = [300, 130, 1]
SLEEP_P = [300, 1000, 1]
OUT_N = [300, 130, 1]
OUT_P = [1200, 180, 1]

# Vertical plan, nm
N_BOTTOM = 820            # Activ of the 1 um NMOS fingers
SMALL_N_BOTTOM = 1520     # Activ of the 0.3 um NMOS
P_BOTTOM = 3440           # Activ of the 0.75 um and 0.3 um PMOS
OUT_P_BOTTOM = 2940       # Activ of the output PMOS
LINE = [2000, 2210]       # Metal1 lines between the NMOS Activ and the VREF rail
BAR = [1955, 2255]        # GatPoly bars under those lines
TAIL_LINE = [440, 640]    # Metal1 line of TAIL below the NMOS Activ
Q2_BAR = [300, 460]       # GatPoly bar joining Q2's fingers under TAIL
A_CONTACT_Y = 480
N2_LINE = [3000, 3160]    # Metal1 line of N2 above the VREF rail, up to Q2's first drain; 0.21 um high at vias
N2_HIGH = [3700, 3860]    # the rest of the N2 line, on track 9, farther from the rail
MIRROR_BAR = [3240, 3370] # GatPoly bar joining the mirror's gates
RAIL_CONTACT_Y = 2520     # Q1's gate contacts, inside the VREF rail
SLEEP_TRACK = 2
A_TRACK = 2
Y_TRACK = 2

Flipcapture.build("rx_dmc_sl_1", 43, __FILE__) do |cell|
  t = Flipcapture
  line_y = (LINE[0] + LINE[1]) / 2
  n2_y = (N2_LINE[0] + N2_LINE[1]) / 2
  half = t::CONT / 2
  poly = lambda { |x1, y1, x2, y2| cell.box("GatPoly", x1, y1, x2, y2) }
  metal = lambda { |x1, y1, x2, y2| cell.box("Metal1", x1, y1, x2, y2) }
  to_vss = lambda { |x, device| cell.column(x, t::VSS_RAIL[1] - 20, device[:bottom]) }
  to_vdd = lambda { |x, device| cell.column(x, device[:top], t::VDD_RAIL[0] + 20) }
  up_to_line = lambda { |x, device| cell.column(x, device[:top], LINE[1]) }

  cell.rails
  cell.wells

  # sleep inverter: SLEEP on one GatPoly from the NMOS to the PMOS, SLEEP_B bridged over the rail
  sn = cell.mos("sleep inverter N", "nmos", *SLEEP_N, 240, SMALL_N_BOTTOM)
  sp = cell.mos("sleep inverter P", "pmos", *SLEEP_P, 240, P_BOTTOM)
  gate = sn[:gates][0]
  poly.call(gate[0], sn[:top], gate[1], sp[:bottom])
  sleep_x = 410
  pin_y = t.track_y(SLEEP_TRACK)
  poly.call(sleep_x - half - t::POLY_ENCLOSURE, pin_y - half - t::POLY_ENCLOSURE, gate[1], pin_y + half + t::POLY_ENCLOSURE)
  poly.call(gate[0], pin_y, gate[1], sn[:bottom])
  cell.poly_contact(sleep_x, pin_y)
  cell.track_pin("SLEEP", SLEEP_TRACK, 120, 600)
  to_vss.call(sn[:columns][1], sn)
  to_vdd.call(sp[:columns][1], sp)
  sleep_b_x = sn[:columns][0]
  up_to_line.call(sleep_b_x, sn)
  cell.bridge(sleep_b_x, line_y, (sp[:bottom] + sp[:top]) / 2, true, false)
  cell.column(sleep_b_x, sp[:bottom], sp[:top] + 250)

  # QSL, its gates on a bar that also rises to QPK; CS leaves its middle column upwards
  qsl = cell.mos("QSL", "nmos", *QSL, 1260, N_BOTTOM)
  qsl[:gates].each { |left, right| poly.call(left, qsl[:top], right, BAR[0]) }
  contact_x = qsl[:columns][0]
  poly.call(contact_x - half - t::POLY_ENCLOSURE, BAR[0], qsl[:gates][1][1], BAR[1])
  cell.poly_contact_wide(contact_x, line_y)
  metal.call(sleep_b_x - 80, LINE[0], contact_x + half + t::M1_ENDCAP, LINE[1])
  to_vss.call(qsl[:columns][0], qsl)
  to_vss.call(qsl[:columns][2], qsl)
  up_to_line.call(qsl[:columns][1], qsl)
  cs_left = qsl[:columns][1] - 80

  # QPK shares the sleep PMOS's VDD column; its gate is the QSL bar's riser
  qpk = cell.mos("QPK", "pmos", *QPK, sp[:columns][1] - t::SD_WIDTH / 2, P_BOTTOM)
  riser = qpk[:gates][0]
  if riser[0] < qsl[:gates][0][0] || riser[1] > qsl[:gates][1][1]
    cell.fail_build("QPK's gate at x = #{riser[0]} to #{riser[1]} nm is not above the QSL bar")
  end
  poly.call(riser[0], BAR[1], riser[1], qpk[:bottom])
  cell.column(qpk[:columns][1], N2_LINE[0], qpk[:bottom])
  n2_left = qpk[:columns][1] - 80

  # QCS: CS on its first and third columns, TAIL on its second and fourth, its gates on a bar contacted
  # to N1; the mirror's gates drop on GatPoly from that contact
  qcs = cell.mos("QCS", "nmos", *QCS, 2790, N_BOTTOM)
  qcs[:gates].each { |left, right| poly.call(left, qcs[:top], right, BAR[0]) }
  cs_columns = [qcs[:columns][0], qcs[:columns][2]]
  tail_columns = [qcs[:columns][1], qcs[:columns][3]]
  cs_columns.each { |x| up_to_line.call(x, qcs) }
  metal.call(cs_left, LINE[0], cs_columns.last + 80, LINE[1])
  n1_contact_x = cs_columns.last + 80 + 180 + half + t::M1_ENDCAP
  poly.call(qcs[:gates][0][0], BAR[0], n1_contact_x + half + t::POLY_ENCLOSURE, BAR[1])
  cell.poly_contact_wide(n1_contact_x, line_y)
  drop_x = n1_contact_x

  # the interleaved input pair: Q1 Q1 Q2 Q2 ...
  pair_x = [n1_contact_x + half + t::POLY_ENCLOSURE + 180 - t::GATE_OFFSET, qcs[:right] + 210].max
  pairs = (0...PAIR_PCELLS).map do |k|
    name = k.even? ? "Q1" : "Q2"
    [name, cell.mos("#{name} fingers #{2 * k + 1} and #{2 * k + 2}", "nmos", *PAIR, pair_x + k * 2 * t.gate_pitch(PAIR[1]), N_BOTTOM)]
  end
  sources = pairs.flat_map { |_, device| [device[:columns][0], device[:columns][2]] }.uniq
  (sources + tail_columns).each { |x| cell.column(x, TAIL_LINE[0], N_BOTTOM) }
  metal.call(tail_columns.first - 80, TAIL_LINE[0], sources.last + 80, TAIL_LINE[1])

  n1_drains = pairs.select { |name, _| name == "Q1" }.map { |_, device| device[:columns][1] }
  n2_drains = pairs.select { |name, _| name == "Q2" }.map { |_, device| device[:columns][1] }
  n1_drains.each { |x| up_to_line.call(x, pairs[0][1]) }
  metal.call(n1_contact_x - half - t::M1_ENDCAP, LINE[0], n1_drains.last + 80, LINE[1])
  n2_high_y = (N2_HIGH[0] + N2_HIGH[1]) / 2

  pairs.each do |name, device|
    device[:gates].each do |left, right|
      if name == "Q1"
        poly.call(left, device[:top], right, RAIL_CONTACT_Y + half + t::POLY_ENCLOSURE)
        cell.box("Cont", (left + right) / 2 - half, RAIL_CONTACT_Y - half, (left + right) / 2 + half, RAIL_CONTACT_Y + half)
      else
        poly.call(left, Q2_BAR[0], right, device[:bottom])
      end
    end
  end
  a_x = sources.last + 80 + 180 + half + t::M1_ENDCAP
  first_q2 = pairs.find { |name, _| name == "Q2" }[1][:gates][0][0]
  poly.call(first_q2, Q2_BAR[0], a_x + half + t::POLY_ENCLOSURE, Q2_BAR[1])
  poly.call(a_x - half - t::POLY_ENCLOSURE, A_CONTACT_Y - half - t::POLY_ENCLOSURE,
            a_x + half + t::POLY_ENCLOSURE, A_CONTACT_Y + half + t::POLY_ENCLOSURE)
  cell.poly_contact_wide(a_x, A_CONTACT_Y)
  a_y = t.track_y(A_TRACK)
  metal.call(a_x - half, A_CONTACT_Y, a_x + half, a_y)
  cell.track_pin("A", A_TRACK, a_x - half, a_x + 180)

  # the mirror: Q1L VDD N1 VDD N1 VDD, then Q2L VDD N2 VDD N2 VDD, its gates on a bar that drops on
  # GatPoly to QCS's N1 contact. Each N1 column reaches the N1 line over its own Metal2 bridge, and each
  # N2 column drops to the N2 line below the mirror.
  mirror_x = 4040
  q1l = cell.mos("Q1L", "pmos", *LOAD, mirror_x, P_BOTTOM)
  q2l = cell.mos("Q2L", "pmos", *LOAD, q1l[:columns][-1] - t::SD_WIDTH / 2, P_BOTTOM)
  gates = q1l[:gates] + q2l[:gates]
  gates.each { |left, right| poly.call(left, MIRROR_BAR[1], right, q1l[:bottom]) }
  poly.call(gates.first[0], MIRROR_BAR[0], gates.last[1], MIRROR_BAR[1])
  if drop_x - 100 < gates.first[0] || drop_x + 100 > gates.last[1]
    cell.fail_build("the mirror's GatPoly drop at x = #{drop_x} nm is not under the mirror's gate bar")
  end
  poly.call(drop_x - 100, BAR[1], drop_x + 100, MIRROR_BAR[0])
  vdd_columns = q1l[:columns].values_at(0, 2, 4) + q2l[:columns].values_at(2, 4)
  vdd_columns.each { |x| to_vdd.call(x, q1l) }
  q1l[:columns].values_at(1, 3).each do |x|
    if x - 145 < n1_contact_x + half + t::M1_ENDCAP + 180
      cell.fail_build("Q1L's N1 column at x = #{x} nm has no room on the N1 line")
    end
    cell.bridge(x, line_y, 3700, true, false)
  end
  q2l[:columns].values_at(1, 3).each { |x| cell.column(x, N2_LINE[0], q2l[:bottom]) }

  # N2: the line below the mirror from QPK past the mirror, then up to track 9 towards the output
  # inverter; each of Q2's drains is bridged to whichever part of the line lies above it
  # the step clears the mirror's last column and, by a notch's width, the pad of the last via on the low line
  jog = q2l[:columns][-1] + 80 + 180
  low_drains = n2_drains.select { |x| x + 145 <= jog + 160 }
  jog = [jog, low_drains.map { |x| x + 145 + 180 }.max || jog].max
  n2_drains.each do |x|
    low = low_drains.include?(x)
    if !low && x - 145 < jog + 160 + 180
      cell.fail_build("Q2's drain at x = #{x} nm is too close to the N2 line's step at x = #{jog} nm")
    end
    cell.bridge(x, N_BOTTOM + PAIR[0] - t::VIA1 / 2 - t::VIA1_ENDCAP, low ? n2_y : n2_high_y, false, true)
  end
  metal.call(n2_left, N2_LINE[0], jog + 160, N2_LINE[1])
  metal.call(jog, N2_LINE[0], jog + 160, N2_HIGH[1])

  # output inverter: its gate takes N2 from the line on track 9 through a GatPoly branch that passes
  # under the output PMOS; Y is bridged over the rail
  out_x = a_x + 180 + 180 - 70
  on = cell.mos("output inverter N", "nmos", *OUT_N, out_x, SMALL_N_BOTTOM)
  op = cell.mos("output inverter P", "pmos", *OUT_P, out_x - 50, OUT_P_BOTTOM)
  if op[:columns][1] != on[:columns][1]
    cell.fail_build("the output inverter's Y columns are at x = #{on[:columns][1]} and #{op[:columns][1]} nm")
  end
  poly.call(on[:gates][0][0], on[:top], on[:gates][0][1], op[:bottom])
  tap_x = op[:left] - 140 - half - t::M1_ENDCAP - 110
  branch = [op[:bottom] - 70 - 180, op[:bottom] - 70]
  poly.call(tap_x - 100, branch[0], on[:gates][0][1], branch[1])
  poly.call(tap_x - 100, branch[0], tap_x + 100, n2_high_y)
  cell.poly_contact_wide(tap_x, n2_high_y)
  metal.call(jog, N2_HIGH[0], tap_x, N2_HIGH[1])
  to_vss.call(on[:columns][0], on)
  to_vdd.call(op[:columns][0], op)
  y_x = on[:columns][1]
  cell.bridge(y_x, (on[:bottom] + on[:top]) / 2, op[:bottom] + 160, false, false)
  y_pin = t.track_y(Y_TRACK)
  cell.column(y_x, y_pin - 80, on[:bottom])
  cell.track_pin("Y", Y_TRACK, y_x - 80, y_x + 210)
end
