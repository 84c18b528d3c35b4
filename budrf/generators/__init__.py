"""Netlist generators"""
