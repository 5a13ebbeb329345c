# Results as [corner, rsource in ohm, pass, count, failed_phase]

# sound check, failing from 0.7 ohm at tt and from 0.5 ohm at ss_hot
[sound]
runs = [
  ["tt", 0.0, 1, 120, 0],
  ["tt", 0.3, 1, 118, 0],
  ["tt", 0.5, 1, 115, 0],
  ["tt", 0.7, 0, 0, 2],
  ["tt", 1.0, 0, 0, 2],
  ["tt", 1.5, 0, 0, 2],
  ["tt", 2.0, 0, 0, 2],
  ["ss_hot", 0.0, 1, 131, 0],
  ["ss_hot", 0.3, 1, 127, 0],
  ["ss_hot", 0.5, 0, 0, 2],
  ["ss_hot", 0.7, 0, 0, 2],
  ["ss_hot", 1.0, 0, 0, 2],
  ["ss_hot", 1.5, 0, 92, 4],
  ["ss_hot", 2.0, 0, 0, 2],
]

# a pass above the first fail, below 1 ohm at tt and at 1.5 ohm at ss_hot
[non_monotonic]
runs = [
  ["tt", 0.0, 1, 120, 0],
  ["tt", 0.3, 0, 0, 2],
  ["tt", 0.5, 1, 115, 0],
  ["tt", 0.7, 0, 0, 2],
  ["tt", 1.0, 0, 0, 2],
  ["tt", 1.5, 0, 0, 2],
  ["tt", 2.0, 0, 0, 2],
  ["ss_hot", 0.0, 1, 131, 0],
  ["ss_hot", 0.3, 1, 127, 0],
  ["ss_hot", 0.5, 1, 124, 0],
  ["ss_hot", 0.7, 0, 0, 2],
  ["ss_hot", 1.0, 0, 0, 2],
  ["ss_hot", 1.5, 1, 98, 0],
  ["ss_hot", 2.0, 0, 0, 2],
]

# a part that fails with no resistance at ss_hot
[zero_fails]
runs = [
  ["tt", 0.0, 1, 120, 0],
  ["tt", 1.0, 0, 0, 2],
  ["ss_hot", 0.0, 0, 0, 1],
  ["ss_hot", 1.0, 0, 0, 2],
]
