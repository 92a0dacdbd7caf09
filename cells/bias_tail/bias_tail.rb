# encoding: UTF-8
# bias_tail: rsil-referenced bias that drives the VB rail of the ECL cells.

load File.join(File.dirname(File.expand_path(__FILE__)), "..", "template.rb")

# The ring's ptap1 PCells space their contacts to suit the width. At 95.52 um they ended
# 0.08 um from the cell's ends and broke Cnt.b between two abutted copies, so run signoff's
# abutment check after any change of width.
SITES = 50
POLY_SPACE = Ithaca::POLY_SPACE
PITCH = Ithaca::CUT_PITCH
VB_Y = Ithaca::VB_Y

# Wire currents in mA, the operating point of the schematic at -40 C and 4.2 V with 16
# unit tails on VB, rounded up. RBE carries 1.35 mA there and RV 0.87 mA.
REPLICA = 2.7
FOLLOWER = 1.6
DIVIDER = 1.4
FEED = 1.0
CORRECTION = 0.9
SMALL = 0.6

# Upright rsil chains from the left ring: segments, w, l, foot of the body, starting end,
# current, and whether the joins at foot and head grow away from the bodies
CHAINS = [
  ["XR1", 4, 0.5, 21.33, 1.65, "low", SMALL, [false, true]],
  ["XRBE", 7, 1.0, 17.78, 1.65, "high", DIVIDER, [false, true]],
  ["XR3", 1, 1.0, 14.53, 1.65, "high", SMALL, [false, true]],
  ["XRCB", 11, 1.0, 21.08, 1.65, "high", FOLLOWER, [false, true]]
]
FIRST_COLUMN = 1.3

# RF over RC3, lying in one stack beside the upright chains, from VCC at the top right down
# to k3 at the bottom left, with their left ends lined up. The stack stands 0.9 um above
# the ring so that kb can pass under it on Metal2.
STACK = [["XRF", 10, 1.5, 21.00], ["XRC3", 5, 1.5, 21.26]]
STACK_FOOT = 2.2

# npn13G2 rows. Row 1 is mirrored, so that every row keeps the QM stack's 6.21 um pitch
# and neighbours share their ring strips (npnG2.f). The stack's pSD overlaps the right
# tie's by 0.02 um, as row 1's does the bottom tie's, because a gap under 0.31 um would
# break pSD.b.
STACK_LEFT = SITES * Ithaca::SITE_WIDTH - 24.14
ROW_Y = [4.57, 10.33, 16.54, 22.75]
QM_X = STACK_LEFT + 3.35
Q2_X = STACK_LEFT - 15.4
Q1_X = STACK_LEFT - 14.05
QB_X = STACK_LEFT - 8.25
Q3_X = STACK_LEFT - 2.45
EMITTER_HALF = 0.925

# RV and R2 lie on their sides above the transistors, from the top down, with their right
# ends lined up. R2's first segment lies on the VB rail. Their poly ends 0.5 um short of the
# QM stack, which leaves R2's EXTBlock 0.32 um from the stack's pSD (EXTB.c) and 0.33 um
# from RF's EXTBlock (EXTB.b). Both rules ask for 0.31 um.
LYING_TOP = 27.0
LYING_RIGHT = STACK_LEFT - 0.5

# trunks beside the QM stack
N2_TRUNK = [STACK_LEFT + 0.1, STACK_LEFT + 0.7]
K3_TRUNK = [STACK_LEFT + 1.3, STACK_LEFT + 1.9]

# routing channels
K3_Y = 12.85
N1_Y = 10.0
C3_Y = 8.5
E2_Y = 4.57
KB_Y = 1.65
N2_Y = 20.0

# VCC comes down from the rail on Metal3. The rail ends of every cell put a Metal2 pad
# 1.0 um into the next row, at whatever site that cell sits, so our Metal2 stays 1.24 um
# inside every edge of the cell.
RAIL_INNER = Ithaca::ROW_HEIGHT - Ithaca::RAIL_WIDTH / 2.0
METAL2_MARGIN = 1.24

def names(prefix, count)
  count == 1 ? [prefix] : Array.new(count) { |index| prefix + (65 + index).chr }
end

# Metal1 across two heads, as tall as the current needs
def join(row, first, second, end_name, milliamps, outward)
  a = first[end_name]
  b = second[end_name]
  span = [Ithaca.metal_width("Metal1", milliamps), a.height].max
  left = [a.left, b.left].min
  right = [a.right, b.right].max
  if (end_name == "low") == outward
    row.rect("Metal1", left, a.top - span, right, a.top)
  else
    row.rect("Metal1", left, a.bottom, right, a.bottom + span)
  end
end

# rail drop onto a head pad
def supply(row, pad, milliamps, columns, rows)
  left, bottom, right, top = pad
  row.rect("Metal1", left, bottom, right, top)
  strip = [Ithaca.metal_width("Metal3", milliamps), (columns - 1) * PITCH + 0.29].max
  centre = right - strip / 2.0 - 0.1
  y = top - 0.05 - (rows * PITCH - 0.22) / 2.0
  row.cut_block(1, centre, y, columns, rows)
  row.cut_block(2, centre, y, columns, rows)
  row.rect("Metal3", centre - strip / 2.0, y - (rows * PITCH - 0.22) / 2.0 - 0.05, centre + strip / 2.0, RAIL_INNER + 0.1)
end

# 3 x 3 Via1 and Via2 straight on a lying head, and Metal3 from there to reach_y. The
# block grows to the right of a left head (inward 1) and to the left of a right head.
def head_stack(row, head, inward, milliamps, reach_y)
  half = (2 * PITCH + Ithaca::VIA) / 2.0 + Ithaca::VIA_ENCLOSURE
  x = inward > 0 ? head.left + half : head.right - half
  y = head.center.y
  row.rect("Metal1", x - half, head.bottom, x + half, head.top)
  row.cut_block(1, x, y, 3, 3)
  row.cut_block(2, x, y, 3, 3)
  strip = [Ithaca.metal_width("Metal3", milliamps), 2 * half].max / 2.0
  row.rect("Metal3", x - strip, [y - half, reach_y].min, x + strip, [y + half, reach_y].max)
  x
end

row = Ithaca::Row.new("bias_tail", SITES)
d = row.devices

# upright chains
chains = {}
x = FIRST_COLUMN
CHAINS.each do |prefix, count, width, length, foot|
  chains[prefix] = names(prefix, count).map do |name|
    row.device(name, "rsil", Ithaca.rsil(width, length), x, foot)
    x += width + POLY_SPACE
    d[name]
  end
end

# joins, alternating ends
CHAINS.each do |prefix, count, width, length, foot, start, milliamps, outward|
  other = start == "low" ? "high" : "low"
  chains[prefix].each_cons(2).with_index do |(first, second), index|
    end_name = index.even? ? other : start
    join(row, first, second, end_name, milliamps, outward[end_name == "low" ? 0 : 1])
  end
end

# RF and RC3 stack, top segment first, joined on alternate sides
stack_left = x
pitch = STACK.first[2] + POLY_SPACE
total = STACK.sum { |_, segments| segments }
stack = []
STACK.each do |prefix, segments, width, length|
  chains[prefix] = names(prefix, segments).map do |name|
    foot = STACK_FOOT + (total - 1 - stack.size) * pitch
    row.device(name, "rsil", Ithaca.rsil(width, length), stack_left + 0.35 + length, foot, rotation: 90)
    stack << d[name]
    d[name]
  end
end
span = Ithaca.metal_width("Metal1", REPLICA)
stack.each_cons(2).with_index do |(upper, lower), index|
  if index.even?
    a, b = upper["low"], lower["low"]
    row.rect("Metal1", a.left, b.bottom, [a.left, b.left].max + span, a.top)
  else
    a, b = upper["high"], lower["high"]
    row.rect("Metal1", [a.right, b.right].min - span, b.bottom, [a.right, b.right].max, a.top)
  end
end
stack_right = stack.map { |segment| segment["high"].right + 0.02 }.max

# lying chains, RV from the top and R2 with its first segment lowest
y = LYING_TOP
rv = names("XRV", 15).map do |name|
  y -= 0.5
  row.device(name, "rsil", Ithaca.rsil(0.5, 21.66), LYING_RIGHT - 0.35, y, rotation: 90)
  y -= POLY_SPACE
  d[name]
end
r2 = names("XR2", 2).reverse.map do |name|
  y -= 1.0
  row.device(name, "rsil", Ithaca.rsil(1.0, 21.83), LYING_RIGHT - 0.35, y, rotation: 90)
  y -= POLY_SPACE
  d[name]
end.reverse

# RV joins
reach = Ithaca.metal_width("Metal1", CORRECTION)
rv.each_cons(2).with_index do |(upper, lower), index|
  if index.even?
    head = upper["high"]
    row.rect("Metal1", head.right - reach, lower["high"].bottom, head.right, head.top)
  else
    head = upper["low"]
    row.rect("Metal1", head.left, lower["low"].bottom, head.left + reach, head.top)
  end
end

# R2 join
head = r2[1]["low"]
row.rect("Metal1", head.left, r2[0]["low"].bottom, head.left + Ithaca.metal_width("Metal1", FEED) + 0.1, head.top)

# transistors
row.device("XQ2", "npn13G2", { "Nx" => 8 }, Q2_X, ROW_Y[0], mirror: true)
row.device("XQ1", "npn13G2", { "Nx" => 1 }, Q1_X, ROW_Y[1])
row.device("XQB", "npn13G2", { "Nx" => 1 }, QB_X, ROW_Y[1])
row.device("XQ3", "npn13G2", { "Nx" => 1 }, Q3_X, ROW_Y[1])
qm = %w[XQM1 XQM2 XQM3 XQM4].each_with_index.map do |name, index|
  row.device(name, "npn13G2", { "Nx" => 10 }, QM_X, ROW_Y[index], mirror: index.zero?)
end

# VCC
head = chains["XRCB"].first["high"]
supply(row, [head.right - 1.34, head.bottom, head.right, head.bottom + 0.96], FOLLOWER, 2, 2)
head_stack(row, chains["XRF"].first["high"], -1, REPLICA, RAIL_INNER + 0.1)
head = rv.first["low"]
supply(row, [head.left, head.bottom, head.left + 1.1, head.bottom + 1.28], CORRECTION, 2, 2)

# VEE from RBE and R3. Together they draw up to 1.9 mA, so their pad lands on a tie of
# its own instead of loading the Metal1 rail on the way to the cell's end.
foot = chains["XRBE"].last["low"]
row.rect("Metal1", foot.left, Ithaca::RAIL_WIDTH / 2.0 - 0.1, d["XR3"]["low"].right, foot.top)

row.feed_tie("VEE", row.site_boundary(foot.center.x))

# VB from R1
foot = chains["XR1"].first["low"]
row.rect("Metal1", foot.left, foot.bottom, foot.right, foot.bottom + 0.98)
row.cut_block(1, foot.center.x, foot.bottom + 0.49, 1, 2)
row.rect("Metal2", foot.left, foot.bottom + 0.1, foot.right, VB_Y + 0.15)
row.cut_block(2, [foot.center.x, METAL2_MARGIN + (PITCH + Ithaca::VIA) / 2.0 + Ithaca::VIA_ENCLOSURE].max, VB_Y, 2, 1)

# VB from XQB's emitter. R2 is fed by the Metal2 strip under the rail, which leaves the
# 0.6 um rail only R1's current and the load's.
strip = Ithaca.metal_width("Metal2", FOLLOWER) / 2.0
emitter = d["XQB"]["E"]
head = r2[0]["high"]
row.rect("Metal2", QB_X - strip, emitter.bottom, QB_X + strip, VB_Y + 0.3)
row.rect("Metal2", QB_X - strip, VB_Y - 0.3, head.right, VB_Y + 0.3)
row.cut_block(2, QB_X + strip + 1.0, VB_Y, 5, 1)
row.rect("Metal1", head.right - 1.72, head.bottom - 0.74, head.right, head.top)
row.cut_block(1, head.right - 0.76, VB_Y, 4, 1)

# n1, over the stack on Metal2
foot = chains["XR1"].last["low"]
base = d["XQ1"]["B"]
collector = d["XQ1"]["C"]
link = base.left - 0.65
hop = chains["XRCB"].last["low"].center.x
row.rect("Metal1", foot.left, foot.bottom, foot.right, N1_Y + 0.3)
row.rect("Metal1", foot.left, N1_Y - 0.3, hop + 0.3, N1_Y + 0.3)
row.cut_block(1, hop, N1_Y, 2, 1)
row.wire("Metal2", hop, N1_Y, link, N1_Y, 0.3)
row.cut_block(1, link, N1_Y, 1, 2)
row.rect("Metal1", link - 0.3, base.bottom, link + 0.3, collector.top + 0.2)
row.rect("Metal1", link, base.bottom, base.left + 0.1, base.top)
row.rect("Metal1", link, collector.bottom, collector.right, collector.top + 0.2)
row.wire("Metal1", Q1_X, d["XQ2"]["B"].bottom, Q1_X, base.top, 0.3)

# e2
head = d["XR3"]["high"]
row.rect("Metal1", head.left, head.bottom, head.right, head.top + 0.45)
row.cut_block(1, head.center.x, head.top + 0.15, 2, 1)
row.rect("Metal2", head.center.x - 0.25, E2_Y - 0.2, head.center.x + 0.25, head.top + 0.3)
row.rect("Metal2", head.center.x - 0.25, E2_Y - 0.2, d["XQ2"]["E"].left + 0.2, E2_Y + 0.2)

# c3, tapped off the RF to RC3 join and down beside the stack. The drop is 0.4 um wide,
# which leaves the 0.22 um of M1.e to kb's riser.
head = chains["XRC3"].first["high"]
drop = stack_right + 0.42
row.rect("Metal1", head.right - 0.1, head.bottom, drop + 0.2, head.bottom + 0.6)
row.rect("Metal1", drop - 0.2, C3_Y - 0.15, drop + 0.2, head.bottom + 0.6)
row.via1(drop, C3_Y)
row.wire("Metal2", drop, C3_Y, QB_X + 0.2, C3_Y, 0.3)
row.via1(QB_X, C3_Y)
row.wire("Metal1", QB_X, C3_Y, QB_X, d["XQB"]["B"].top, 0.3)

# k3 from RC3 to XQ3 and the QM stack
k3_x = head_stack(row, chains["XRC3"].last["low"], 1, REPLICA, K3_Y + 0.75)
row.rect("Metal3", k3_x - 0.7, K3_Y - 0.75, K3_TRUNK[1], K3_Y + 0.75)
collector = d["XQ3"]["C"]
row.rect("Metal1", Q3_X - 1.4, collector.bottom, Q3_X + 1.4, K3_Y + 0.75)
row.rect("Metal2", Q3_X - 1.4, K3_Y - 0.75, Q3_X + 1.4, K3_Y + 0.75)
row.cut_block(1, Q3_X, K3_Y, 4, 3)
row.cut_block(2, Q3_X, K3_Y, 4, 3)
row.cut_block(2, (K3_TRUNK[0] + K3_TRUNK[1]) / 2.0, K3_Y, 1, 2)

# emitters of XQ3 and XQ1 onto the VEE rail
row.cut_block(2, Q3_X, ROW_Y[1], 4, 3)
row.rect("Metal3", Q3_X - EMITTER_HALF, 0.5, Q3_X + EMITTER_HALF, d["XQ3"]["E"].top)
row.cut_block(2, Q1_X, ROW_Y[1], 2, 1)
row.rect("Metal3", Q1_X - 0.4, 0.5, Q1_X + 0.4, ROW_Y[1] + 0.2)

# kb, under the stack on Metal2 and up beside it on Metal1
foot = chains["XRCB"].last["low"]
half = Ithaca.metal_width("Metal1", FOLLOWER) / 2.0
riser = stack_right + 0.84 + half
row.rect("Metal1", foot.left, foot.bottom, foot.right, KB_Y + 0.35)
row.cut_block(1, foot.center.x, KB_Y, 2, 2)
row.wire("Metal2", foot.center.x, KB_Y, riser, KB_Y, Ithaca.metal_width("Metal2", FOLLOWER))
row.cut_block(1, riser, KB_Y, 2, 2)
row.rect("Metal1", riser - half, KB_Y - 0.35, riser + half, K3_Y + 0.75)
collector = d["XQB"]["C"]
row.rect("Metal1", riser - half, K3_Y - 0.85, collector.right, K3_Y + 0.75)
row.rect("Metal1", collector.left, collector.bottom, collector.right, K3_Y + 0.75)

# n2. RBE draws its current off the pad on the heads of RV and R2, so the trunk down to
# XQ2 carries only XQ2's.
head = chains["XRBE"].first["high"]
row.rect("Metal1", chains["XR1"].last["high"].left, head.bottom, head.right, head.bottom + 1.0)
row.cut_block(1, head.left + 0.14, N2_Y, 2, 2)
row.cut_block(2, head.left + 0.14, N2_Y, 2, 2)
pad = r2[1]["high"]
landing = pad.right - 0.8
row.rect("Metal3", head.left, N2_Y - 0.4, landing + 0.4, N2_Y + 0.4)
row.rect("Metal3", landing - 0.4, pad.bottom + 0.1, landing + 0.4, N2_Y + 0.4)
row.cut_block(1, landing, pad.center.y + 0.2, 2, 2)
row.cut_block(2, landing, pad.center.y + 0.2, 2, 2)
row.rect("Metal1", pad.right - 1.36, pad.bottom, N2_TRUNK[1], rv.last["high"].top)
row.rect("Metal1", N2_TRUNK[0], d["XQ2"]["C"].bottom, N2_TRUNK[1], qm.last["B"].top)
collector = d["XQ2"]["C"]
row.rect("Metal1", collector.right - 0.5, collector.top - 0.75, N2_TRUNK[1], collector.top)
base = d["XQ3"]["B"]
row.rect("Metal1", base.right - 0.1, base.bottom, N2_TRUNK[1], base.top)

# QM stack
row.rect("Metal2", K3_TRUNK[0], qm.first["C"].bottom, K3_TRUNK[1], qm.last["C"].top)
qm.each do |device|
  base = device["B"]
  row.rect("Metal1", N2_TRUNK[0], base.bottom, base.left + 0.1, base.top)
  collector = device["C"]
  row.rect("Metal1", K3_TRUNK[0] + 0.06, collector.bottom, collector.left + 0.1, collector.top)
  row.via1((K3_TRUNK[0] + K3_TRUNK[1]) / 2.0, collector.center.y)
  emitter = device["E"]
  row.rect("Metal2", K3_TRUNK[0], emitter.bottom, emitter.left + 0.1, emitter.top)
end

row.write($out)
