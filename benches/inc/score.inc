* Scores the detections of a transient run (product measurement code, tested by
* tests/test_score.py on synthetic DET waveforms).
* In:  the current transient plot with v(detb) (the buffered DET) and v(vdd); vectors
*      score_from (s, edges before it are not counted), score_t0, score_tper (s) and
*      score_ntap: the peaks of the taps are score_t0 + k*score_tper, k < score_ntap.
* Out: score_nedge  rising edges of DET through half the supply after score_from;
*      score_hits   taps with an edge from 2 ms before to 2 ms after their peak;
*      score_lat    the worst |first edge - peak| over the taps detected (s), -1 if none;
*      score_extra  edges that are not a tap's first edge in its window.
* An edge is timed at the first time point above half the supply (the run's own steps:
* cap them with the transient's maximum step); at most 200 edges are kept.
.control
let score_level = v(detb)/v(vdd)
let score_n = length(score_level)
let score_edges = vector(200)*0
let score_nedge = 0
let score_i = 1
while score_i < score_n
  if score_level[score_i] > 0.5 and score_level[score_i-1] <= 0.5 and time[score_i] > score_from
    if score_nedge < 200
      let score_edges[score_nedge] = time[score_i]
    end
    let score_nedge = score_nedge + 1
  end
  let score_i = score_i + 1
end
let score_hits = 0
let score_lat = -1
let score_k = 0
while score_k < score_ntap
  let score_peak = score_t0 + score_k*score_tper
  let score_j = 0
  let score_found = 0
  while score_j < score_nedge and score_j < 200
    if score_found = 0 and score_edges[score_j] >= score_peak - 2m and score_edges[score_j] <= score_peak + 2m
      let score_found = 1
      let score_hits = score_hits + 1
      let score_d = abs(score_edges[score_j] - score_peak)
      if score_d > score_lat
        let score_lat = score_d
      end
    end
    let score_j = score_j + 1
  end
  let score_k = score_k + 1
end
let score_extra = score_nedge - score_hits
.endc
