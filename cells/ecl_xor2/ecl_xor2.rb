# encoding: UTF-8
# ecl_xor2: series-gated ECL exclusive OR with emitter followers on B and BN.

load File.join(File.dirname(File.expand_path(__FILE__)), "..", "template.rb")

# The core, its rsil and a follower column on each side need 87.12 um, so the cell takes
# 46 sites (88.32 um). The ring's contacts at the sides follow the width, and some widths
# put them too close to a neighbour's, so run signoff's abutment check after any change.
SITES = 46
CENTRE = SITES * Ithaca::SITE_WIDTH / 2
VB_Y = Ithaca::VB_Y
RAIL_INNER = Ithaca::ROW_HEIGHT - Ithaca::RAIL_WIDTH / 2.0
POLY_SPACE = Ithaca::POLY_SPACE
THIN = Ithaca::THIN
LANDING = Ithaca::VIA / 2.0 + Ithaca::VIA_ENCLOSURE

# Wire currents in mA: the tail path and each follower path as designed
TAIL = 2.5
FOLLOWER = 3.2

# Supply feeds in mA, rounded up from the greatest currents of the DC bench, which run a
# little over the design currents at -40 C and 4.2 V: a sink or follower collector, the
# tail and a load
SINK_FEED = 3.3
TAIL_FEED = 2.6
LOAD_FEED = 2.7

# npn13G2 rows of the core: the A pairs, the B pair and the tail. The devices on one
# common emitter share a column, XQA1 and XQA2 under XQB1 on the left (EB) and XQA4 and
# XQA3 under XQB2 on the right (EBN), so that EB and EBN run straight up their columns.
# Rows 0 and 2 are mirrored, so that the A rows turn their bases towards each other and
# the B pair its collectors down to the A pairs. Every ring strip lies on its
# neighbour's (npnG2.f).
ROW_Y = [5.05, 10.81, 17.47, 23.23]
PAIR = 2.9
LEFT = CENTRE - PAIR
RIGHT = CENTRE + PAIR

# half widths of an npn13G2's drawn emitter and base
EMITTER_HALF = 0.925
BASE_HALF = 0.975

# Metal1 onto a follower's or sink's collector bar reaches past the bar's ends, as far
# as the follower current needs
COLLECTOR_FOLLOWER = Ithaca.metal_width("Metal1", FOLLOWER) / 2 + 0.05

# RA (w = 1.0) stands in two columns beside the pairs, 0.49 um from their pSD (EXTB.c),
# with its feet between the A rows, midway between the AI and AIN lines.
RA_COLUMN = 1.0
RA_INNER = CENTRE - 6.74
RA_PITCH = RA_COLUMN + POLY_SPACE
AI_Y = 7.0
AIN_Y = 8.6
RA_FOOT = (AI_Y + AIN_Y) / 2 - 0.15

# Core rsil columns (w = 1.5) beyond RA, counted outwards: the load pieces in 1 and 2,
# RTC in 3 and 4, and RE stacked in the left column 5. The right column 5 stays empty,
# so that the two follower columns are mirror images.
CORE_COLUMN = 1.5
CORE_INNER = RA_INNER - 2 * RA_PITCH
CORE_PITCH = CORE_COLUMN + POLY_SPACE
STAND = 1.3

# Follower column beyond the core rsil, the follower above its sink, and RSC (w = 1.3)
# standing beyond that. RSE lies on its side in two rows under the sink and RSC, with
# its SE and VEE ends under the sink's emitter.
FOLLOWER_X = CORE_INNER - 4 * CORE_PITCH - CORE_COLUMN - 0.49 - 3.35
FOLLOWER_Y = [17.02, 23.23]
FOLLOWER_COLUMN = 2.0
FOLLOWER_INNER = FOLLOWER_X - 3.84
FOLLOWER_PITCH = FOLLOWER_COLUMN + POLY_SPACE
BAND_Y = [1.3, 1.3 + FOLLOWER_PITCH]
RSC_FOOT = BAND_Y[1] + FOLLOWER_PITCH
BAND_LENGTH = 11.50
BAND_RIGHT = FOLLOWER_X + 0.65

# routing channels
RL_Y = 16.22
OUTPUT_PIN_Y = 13.3
DROP_Y = 13.9
EMITTER_VIA_Y = 14.3
CT_Y = 17.9
BS_Y = 19.2
# RTC's bar keeps the 0.24 um of Mn.e below the heads' Metal2 at HEAD_Y
BAR = [19.85, 21.10]
HEAD_Y = 21.9
TE_Y = [22.7, 23.95]
TC_Y = [24.3, 25.55]
TOP_Y = 26.98
SC_Y = 18.27
YN_TRUNK_BOTTOM = 6.5

def ra_column(index)
  Ithaca.column(RA_INNER, RA_PITCH, RA_COLUMN, index)
end

def core_column(index)
  Ithaca.column(CORE_INNER, CORE_PITCH, CORE_COLUMN, index)
end

def follower_column(index)
  Ithaca.column(FOLLOWER_INNER, FOLLOWER_PITCH, FOLLOWER_COLUMN, index)
end

# B or BN: follower, sink and their rsil on one side
def follower(row, sign, suffix)
  side = Ithaca::Side.new(row, sign, CENTRE)
  d = row.devices
  column_x = FOLLOWER_X
  wide = Ithaca.metal_width("Metal2", FOLLOWER)

  # transistors
  qs = side.npn("XQS#{suffix}", column_x, FOLLOWER_Y[0])
  qf = side.npn("XQF#{suffix}", column_x, FOLLOWER_Y[1])

  # RSC standing, RSE lying under it
  edges = (1..8).map { |index| follower_column(index) }
  rsc = Ithaca.names("XRSC#{suffix}", 8).each_with_index.map do |name, index|
    side.upright(name, FOLLOWER_COLUMN, 21.04, edges[index][0], RSC_FOOT)
  end
  rse = [["XRSE#{suffix}B", 0], ["XRSE#{suffix}A", 1]].map do |name, index|
    side.lying(name, FOLLOWER_COLUMN, BAND_LENGTH, BAND_RIGHT, BAND_Y[index])
  end
  side.chain(rsc, edges, "low", FOLLOWER)
  band_outer = BAND_RIGHT - BAND_LENGTH - 0.7
  side.rect("Metal1", band_outer + 0.02, rse[0][side.outer].bottom,
            band_outer + 0.02 + Ithaca.metal_width("Metal1", FOLLOWER), rse[1][side.outer].top)

  # VCC into the follower's collector from the rail
  collector = qf["C"]
  side.rect("Metal1", column_x - COLLECTOR_FOLLOWER, collector.bottom, column_x + COLLECTOR_FOLLOWER, collector.bottom + 1.37)
  side.stack(column_x + 0.45, collector.bottom + 0.76, 3, 3)
  drop = Ithaca.metal_width("Metal3", SINK_FEED)
  side.rect("Metal3", column_x + 0.45 - drop / 2, collector.bottom + 0.205, column_x + 0.45 + drop / 2, RAIL_INNER + 0.1)

  # B onto the follower's base
  base = qf["B"]
  pin_x = Ithaca.track(column_x + 1.5)
  base_y = base.center.y
  side.rect("Metal1", column_x + BASE_HALF - 0.1, base_y - LANDING, pin_x + LANDING, base_y + LANDING)
  side.via1(pin_x, base_y, metal2: false)
  row.signal_pin("B#{suffix}", side.x(pin_x), base_y - 0.84, base_y + 0.16)

  # BS to RSC's first top on Metal2
  emitter = qf["E"]
  edge = edges[0]
  head = rsc.first["high"]
  side.rect("Metal2", edge[2] - wide / 2, emitter.bottom, column_x - EMITTER_HALF + 0.1, emitter.bottom + wide)
  side.rect("Metal2", edge[2] - wide / 2, emitter.bottom, edge[2] + wide / 2, head.top)
  side.rect("Metal1", edge[0] + 0.02, head.top - 1.11, edge[1] - 0.02, head.top)
  side.vias(1, edge[2], head.top - 0.555, 3, 3)

  # BS to the B pair's base, a thin line that carries only base current
  bs_x = column_x + 0.6
  base_x = LEFT - 0.6
  side.rect("Metal2", bs_x - THIN / 2, BS_Y - THIN / 2, bs_x + THIN / 2, emitter.bottom + 0.15)
  side.rect("Metal2", bs_x - THIN / 2, BS_Y - THIN / 2, base_x, BS_Y + THIN / 2)
  side.via1(base_x, BS_Y)
  side.rect("Metal1", base_x - LANDING, d["XQB1"]["B"].bottom, base_x + LANDING, BS_Y + LANDING)

  # SC from RSC's last top down the outer column and over to the sink's collector
  edge = edges[7]
  head = rsc.last["high"]
  side.rect("Metal1", edge[0] + 0.02, head.top - 1.11, edge[1] - 0.02, head.top)
  side.vias(1, edge[2], head.top - 0.555, 3, 3)
  side.rect("Metal2", edge[2] - wide / 2, SC_Y, edge[2] + wide / 2, head.top)
  collector = qs["C"]
  sc_x = column_x - 0.55
  side.rect("Metal2", edge[2] - wide / 2, SC_Y, sc_x + 0.76, SC_Y + wide)
  side.rect("Metal1", column_x - COLLECTOR_FOLLOWER, collector.bottom, column_x + COLLECTOR_FOLLOWER, SC_Y + 0.7)
  side.vias(1, sc_x, SC_Y + 0.35, 4, 2)

  # SE straight down from the sink's emitter to RSEA's inner head
  se_x = BAND_RIGHT - 0.65
  head = rse[1][side.inner]
  side.vias(1, se_x, head.center.y, 3, 3)
  side.rect("Metal2", se_x - wide / 2, head.center.y - 0.555, se_x + wide / 2, qs["E"].bottom + 0.2)

  # RSEB's inner head straight down onto its own rail tie. The Metal1 reaches over the
  # tie's outer cuts, so the sink current goes up to Metal3 there and not along the
  # Metal1 rail, which is rated for 2 mA.
  head = rse[0][side.inner]
  tie_x = row.site_boundary(BAND_RIGHT - 0.07)
  side.rect("Metal1", BAND_RIGHT - 0.07 - Ithaca.metal_width("Metal1", SINK_FEED), Ithaca::RAIL_WIDTH / 2.0 - 0.1,
            [BAND_RIGHT - 0.07, tie_x + Ithaca::RAIL_PAD].max, head.top)
  row.feed_tie("VEE", side.x(tie_x))

  # VB onto the sink's base
  vb_x = column_x + 1.6
  base = qs["B"]
  side.rect("Metal1", column_x + BASE_HALF - 0.1, base.center.y - LANDING, vb_x + LANDING, base.center.y + LANDING)
  side.via1(vb_x, base.center.y)
  side.rect("Metal2", vb_x - THIN / 2, VB_Y, vb_x + THIN / 2, base.center.y)
  side.via2(vb_x, VB_Y)
end

row = Ithaca::Row.new("ecl_xor2", SITES)
d = row.devices
left = Ithaca::Side.new(row, -1, CENTRE)
right = Ithaca::Side.new(row, 1, CENTRE)

# core transistors
left.npn("XQA1", LEFT, ROW_Y[0], mirror: true)
right.npn("XQA4", LEFT, ROW_Y[0], mirror: true)
left.npn("XQA2", LEFT, ROW_Y[1])
right.npn("XQA3", LEFT, ROW_Y[1])
left.npn("XQB1", LEFT, ROW_Y[2], mirror: true)
right.npn("XQB2", LEFT, ROW_Y[2], mirror: true)
row.device("XQT", "npn13G2", { "Nx" => 1 }, CENTRE, ROW_Y[3])

# core rsil
core = (1..5).map { |index| core_column(index) }
left.upright("XRL1B", 1.5, 14.79, core[0][0], STAND)
left.upright("XRL1A", 1.5, 14.79, core[1][0], STAND)
right.upright("XRL2B", 1.5, 14.79, core[0][0], STAND)
right.upright("XRL2A", 1.5, 14.79, core[1][0], STAND)
left.upright("XRTCA", 1.5, 20.73, core[2][0], STAND)
left.upright("XRTCB", 1.5, 20.73, core[3][0], STAND)
right.upright("XRTCC", 1.5, 20.73, core[3][0], STAND)
right.upright("XRTCD", 1.5, 20.73, core[2][0], STAND)
left.upright("XREB", 1.5, 12.21, core[4][0], STAND)
left.upright("XREA", 1.5, 12.21, core[4][0], STAND + 12.91 + POLY_SPACE)

follower(row, -1, "")
follower(row, 1, "N")

span = Ithaca.metal_width("Metal1", TAIL)
bar = Ithaca.metal_width("Metal2", TAIL)

# loads: joined at their feet, VCC down from the rail onto the first piece
[[left, "XRL1A"], [right, "XRL2A"]].each do |side, name|
  foot = d[name]["low"]
  side.rect("Metal1", core[1][0] + 0.02, foot.bottom, core[0][1] - 0.02, foot.bottom + span)
  edge = core[1]
  side.stack(edge[2], RL_Y, 3, 3)
  drop = Ithaca.metal_width("Metal3", LOAD_FEED)
  side.rect("Metal3", edge[2] - drop / 2, RL_Y - 0.555, edge[2] + drop / 2, RAIL_INNER + 0.1)
end

# Y and YN: trunks down the load columns and a band across the core, Y under the lower
# A row and YN over the upper. EB and EBN cross the YN band but not the Y band, so the YN
# trunk runs on below its band to YN_TRUNK_BOTTOM, a length set by extraction to load Y
# and YN alike. Set it again whenever the core's wiring changes.
gap = 0.4
[[left, "XQA1", "XQA4", "Y"], [right, "XQA3", "XQA2", "YN"]].each do |side, near, far, net|
  edge = core[0]
  side.vias(1, edge[2], RL_Y, 3, 3)
  if net == "Y"
    top = d[near]["E"].bottom - gap
    bottom = top - bar
    trunk = bottom
  else
    bottom = d[near]["E"].top + gap
    top = bottom + bar
    trunk = YN_TRUNK_BOTTOM
  end
  y = (bottom + top) / 2
  side.rect("Metal2", edge[0] + 0.02, trunk, edge[1] - 0.02, RL_Y + 0.555)
  side.rect("Metal2", edge[0] + 0.02, bottom, RIGHT + 0.8, top)
  [[near, LEFT], [far, RIGHT]].each do |name, column|
    collector = d[name]["C"]
    low, high = [y - gap, y + gap, collector.bottom, collector.top].minmax
    side.rect("Metal1", column - EMITTER_HALF, low, column + EMITTER_HALF, high)
    side.vias(1, column, y, 4, 2)
  end
  pin_x = Ithaca.track(edge[2])
  row.signal_pin(net, side.x(pin_x), OUTPUT_PIN_Y, OUTPUT_PIN_Y + 1.0)
end

# EB and EBN: Metal3 straight up each column from both A emitters and over the AI, AIN
# and YN lines, then Metal2 under the VB rail. The last stretch to the B device's
# collector is Metal1, which keeps EB and EBN away from CT's Metal2 just above.
[[left, "XQA1", "XQA2", "XQB1"], [right, "XQA4", "XQA3", "XQB2"]].each do |side, lower, upper, steering|
  half = bar / 2
  low = d[lower]["E"].center.y
  side.vias(2, LEFT, low, 3, 3)
  side.vias(2, LEFT, d[upper]["E"].center.y, 3, 3)
  side.rect("Metal3", LEFT - half, low - 0.555, LEFT + half, DROP_Y + 0.35)
  side.vias(2, LEFT, DROP_Y, 4, 2)
  side.rect("Metal2", LEFT - half, DROP_Y - 0.35, LEFT + half, EMITTER_VIA_Y + 0.35)
  side.vias(1, LEFT, EMITTER_VIA_Y, 4, 2)
  side.rect("Metal1", LEFT - EMITTER_HALF, EMITTER_VIA_Y - 0.35, LEFT + EMITTER_HALF, d[steering]["C"].top)
end

# Keep-alive rhigh under RA, two pieces a side in series from the common emitter to VEE.
# The inner piece's foot is EB's end, carried up its own body on Metal1 to the lower A
# emitter's height and across to it on Metal2. The pieces stand 0.5 um inside RA's
# columns, so that their nSD keeps npnG2.d from the A devices and their pSD Rsil.d from
# RA's feet.
KEEP_WIDTH = 0.5
KEEP_LENGTH = 4.5
KEEP_INNER = RA_INNER - 0.56
KEEP_OUTER = RA_INNER - 1.36

def keep_alive_piece(side, name, left)
  placed = side.sign < 0 ? left : 2 * CENTRE - left - KEEP_WIDTH
  side.row.device(name, "rhigh", Ithaca.rsil(KEEP_WIDTH, KEEP_LENGTH), placed, STAND + 0.43)
end

[[left, "XRK", "XQA1"], [right, "XRKN", "XQA4"]].each do |side, prefix, lower|
  inner = keep_alive_piece(side, "#{prefix}A", KEEP_INNER)
  outer = keep_alive_piece(side, "#{prefix}B", KEEP_OUTER)
  inner_x = KEEP_INNER + KEEP_WIDTH / 2

  head = inner["high"]
  side.rect("Metal1", KEEP_OUTER + 0.02, head.bottom, KEEP_INNER + KEEP_WIDTH - 0.02, head.top)
  side.rect("Metal1", KEEP_OUTER + 0.02, Ithaca::RAIL_WIDTH / 2.0 - 0.1, KEEP_OUTER + KEEP_WIDTH - 0.02, outer["low"].top)

  emitter_y = d[lower]["E"].center.y
  side.rect("Metal1", KEEP_INNER + 0.02, inner["low"].bottom, KEEP_INNER + KEEP_WIDTH - 0.02, emitter_y + LANDING)
  side.via1(inner_x, emitter_y)
  side.rect("Metal2", inner_x, emitter_y - THIN / 2, LEFT, emitter_y + THIN / 2)
end

# A and AN onto RA's first foot. AI and AIN leave RA's second foot on Metal2, each at its
# own height, and reach the facing bases of their two A devices, one in each row and on
# opposite sides, on Metal1. The two lines cross, and are drawn alike but for that height.
ra = (1..2).map { |index| ra_column(index) }
pin_x = Ithaca.track(ra[1][2])
[[left, "XRA", "XQA1", "XQA3", "A", AI_Y], [right, "XRAN", "XQA4", "XQA2", "AN", AIN_Y]].each do |side, prefix, near, far, net, level|
  pieces = Ithaca.names(prefix, 2).reverse.each_with_index.map do |name, index|
    side.upright(name, RA_COLUMN, 13.0, ra[index][0], RA_FOOT)
  end
  side.join(pieces[0], "high", 0.3, ra)

  foot = pieces[1]["low"]
  side.via1(pin_x, foot.center.y, metal2: false)
  row.signal_pin(net, side.x(pin_x), foot.center.y - 0.855, foot.center.y + 0.145)

  foot = pieces[0]["low"]
  near_x = LEFT + 0.5
  far_x = RIGHT + 0.4
  side.rect("Metal1", ra[0][2] - LANDING, [foot.center.y, level].min - LANDING,
            ra[0][2] + LANDING, [foot.center.y, level].max + LANDING)
  side.via1(ra[0][2], level)
  side.rect("Metal2", ra[0][2], level - THIN / 2, far_x, level + THIN / 2)
  side.via1(near_x, level)
  side.rect("Metal1", near_x - THIN / 2, d[near]["B"].bottom, near_x + THIN / 2, level + LANDING)
  side.via1(far_x, level)
  side.rect("Metal1", far_x - THIN / 2, level - LANDING, far_x + THIN / 2, d[far]["B"].top)
end

# CT: the B pair's emitters joined on Metal2 as wide as the tail current needs, over the
# load columns to RTCA's column and up it on Metal3 to its top
emitter = d["XQB1"]["E"]
row.rect("Metal2", LEFT, emitter.center.y - bar / 2, RIGHT, emitter.center.y + bar / 2)
edge = core[2]
row.rect("Metal2", edge[2] - 0.555, CT_Y - bar / 2, LEFT - EMITTER_HALF + 0.1, CT_Y + bar / 2)
row.cut_block(2, edge[2], CT_Y, 3, 3)
row.rect("Metal3", edge[2] - bar / 2, CT_Y - 0.555, edge[2] + bar / 2, HEAD_Y + 0.555)

# heads of RTCA (CT) and RTCD (TC), with a Metal1 pad grown down over the body
[[left, "XRTCA"], [right, "XRTCD"]].each do |side, name|
  head = d[name]["high"]
  side.rect("Metal1", edge[0] + 0.02, HEAD_Y - 0.555, edge[1] - 0.02, head.top)
  side.vias(1, edge[2], HEAD_Y, 3, 3)
end
row.cut_block(2, edge[2], HEAD_Y, 3, 3)

# RTC joins: feet within each side, tops of RTCB and RTCC on a Metal2 bar across the core
[[left, "XRTCA"], [right, "XRTCD"]].each do |side, name|
  side.join(d[name], "low", TAIL, [core[2], core[3]])
end
[[left, "XRTCB"], [right, "XRTCC"]].each do |side, name|
  edge = core[3]
  side.rect("Metal1", edge[0] + 0.02, BAR[0], edge[1] - 0.02, d[name]["high"].top)
  side.vias(1, edge[2], BAR[0] + 0.625, 3, 3)
end
row.rect("Metal2", core[3][0] + 0.02, BAR[0], right.x(core[3][0] + 0.02), BAR[1])

# TC from the tail's collector over to RTCD's top
collector = d["XQT"]["C"]
row.rect("Metal1", CENTRE - EMITTER_HALF, collector.bottom, CENTRE + EMITTER_HALF, collector.bottom + 0.795)
row.cut_block(1, CENTRE, collector.bottom + 0.395, 4, 2)
tc_x = right.x(core[2][2])
row.rect("Metal2", CENTRE - 0.8, collector.bottom + 0.045, CENTRE + 0.8, TC_Y[1])
row.rect("Metal2", CENTRE - 0.8, TC_Y[0], tc_x + 0.625, TC_Y[1])
row.rect("Metal2", tc_x - 0.625, HEAD_Y - 0.555, tc_x + 0.625, TC_Y[1])

# TE from the tail's emitter over to REA's top
re = core[4]
head = d["XREA"]["high"]
row.rect("Metal1", re[0] + 0.02, 26.3, re[1] - 0.02, head.top)
row.cut_block(1, re[2], TOP_Y, 3, 3)
row.rect("Metal2", re[0] + 0.02, TE_Y[0], CENTRE, TE_Y[1])
row.rect("Metal2", re[0] + 0.02, TE_Y[0], re[1] - 0.02, TOP_Y + 0.555)

# RE's middle
row.stacked_join(d["XREB"]["high"], d["XREA"]["low"], re)

# RE's foot into the rail over its own tie, widened outwards under the follower column
foot = d["XREB"]["low"]
row.rect("Metal1", re[1] - 0.04 - Ithaca.metal_width("Metal1", TAIL_FEED), Ithaca::RAIL_WIDTH / 2.0 - 0.1,
         re[1] - 0.02, foot.top)
row.feed_tie("VEE", row.site_boundary(re[2]))

# VB from the tail's base down to the bias rail
row.bias_tap(CENTRE, d["XQT"]["B"])

row.write($out)
