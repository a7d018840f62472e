import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

import logic_cases


@cocotb.test()
async def logic_against_model(dut):
    run = logic_cases.stimulus()
    reference = logic_cases.expected(run)
    logic_cases.check_stimulus(run, reference)

    outputs = (dut.code, dut.valid, dut.overload, dut.test_phase_p, dut.test_phase_n)
    dut.rst_n.value = 0
    dut.phase_p.value = 0
    dut.phase_n.value = 0
    Clock(dut.clk, 10, unit="ns").start()

    # SAMPLES
    # Outputs are read and the next sample driven 2 ns after each rising
    # edge, where the samplers' latches settle.
    observed = []
    for k in range(len(run) + 1):
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        if k > 0:
            observed.append(tuple(str(signal.value) for signal in outputs))
        if k < len(run):
            dut.phase_p.value = run.taps_p[k]
            dut.phase_n.value = run.taps_n[k]
            dut.rst_n.value = int(run.running[k])

    # COMPARISON
    mismatches = logic_cases.count_mismatches(reference, observed)
    shown = 0
    for k, (want, got) in enumerate(zip(reference, observed)):
        if logic_cases.bits(want) != got and shown < 10:
            dut._log.info("edge %d (%s): expected %s, got %s", k + 1, run.case[k], logic_cases.bits(want), got)
            shown += 1
    words = sum(out[1] for out in reference)
    dut._log.info("%d edges, %d valid words, %d mismatches", len(observed), words, mismatches)
    logic_cases.write_summary(os.environ["HELTOCK_LOGIC_SUMMARY"], mismatches, len(observed))
    assert mismatches == 0, f"{mismatches} edges differ from the model"
