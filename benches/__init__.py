"""Bench generators"""
