import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

import cl_cases


@cocotb.test()
async def logic_against_model(dut):
    run = cl_cases.stimulus()
    reference = cl_cases.expected(run)
    cl_cases.check_stimulus(run, reference)

    outputs = (dut.code, dut.valid, dut.overload, dut.settle)
    dut.rst_n.value = 0
    dut.rp.value = 0
    dut.rn.value = 0
    Clock(dut.clk, 10, unit="ns").start()

    # SAMPLES
    # The retimed bits change 2 ns after each rising edge, and the outputs
    # are read there too.
    observed = []
    for k in range(len(run) + 1):
        await RisingEdge(dut.clk)
        await Timer(2, unit="ns")
        if k > 0:
            observed.append(tuple(str(signal.value) for signal in outputs))
        if k < len(run):
            dut.rp.value = run.rp[k]
            dut.rn.value = run.rn[k]
            dut.rst_n.value = int(run.running[k])

    # COMPARISON
    mismatches = cl_cases.count_mismatches(reference, observed)
    shown = 0
    for k, (want, got) in enumerate(zip(reference, observed)):
        if cl_cases.bits(want) != got and shown < 10:
            dut._log.info("edge %d (%s): expected %s, got %s", k + 1, run.case[k], cl_cases.bits(want), got)
            shown += 1
    words = sum(out[1] for out in reference)
    dut._log.info("%d edges, %d valid words, %d mismatches", len(observed), words, mismatches)
    cl_cases.write_summary(os.environ["HELTOCK_LOGIC_CL_SUMMARY"], mismatches, len(observed))
    assert mismatches == 0, f"{mismatches} edges differ from the model"
