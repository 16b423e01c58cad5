# Second review, case 3

from pathlib import Path

from bondpitch.bench.run import Job, corner_of, run

CASES = Path(__file__).parent / "cases"


def test_single_pmos_with_its_well_on_one_side_conducts(tmp_path):
    # run the rejected gate, one PMOS whose well sits on the padn side, with en low
    print("running the single-PMOS termination at tt with the pads at opposite rails")
    job = Job(CASES / "single_pmos_term.sp", corner_of("tt"), CASES / "single_pmos_term.spice",
              expect={"padp_ma": 1, "padn_ma": 1}, root=tmp_path)
    figures = run(job)

    # padp high forward-biases the well junction, padn high does not
    print(f"padp high: {figures['padp_ma'][0]:.3g} mA, padn high: {figures['padn_ma'][0]:.3g} mA")
    assert figures["padp_ma"][0] > 1.0
    assert figures["padn_ma"][0] < 1e-3
